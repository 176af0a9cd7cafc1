sevrail tlp: 1 A, 100 ns pulse on the powered rail
* ==========================================================================
* tlp.sp : 100 ns TLP on the powered rail, clamp voltage and release
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = 2u
.param t0    = 5u
* run after the pulse: 14.89 us gives the release its 5 us, the tail check
* its last 2 us, and room between; a row that judges only the pulse may
* shorten it
.param tafter = 14.89u
.param tref  = {t0+110n+tafter}
.csparam tafter = {tafter}
.include fixture.inc

* device under test
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    50

* TLP, 53.3 V behind 50 ohm, 10 ns edges, one-way so that the idle line
* does not load the rail before or after the pulse
Vtlp   tl   0    PWL(0 0 {t0} 0 {t0+10n} 53.3 {t0+100n} 53.3 {t0+110n} 0)
Btlp   0    ntl  I = (max(v(tl)-v(vdd),0) + 1e-4*ln(1+exp(-abs(v(tl)-v(vdd))/1e-4)))/50
Vstlp  ntl  vdd  0

.control
save v(vdd) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate) v(xdut.trig) v(xdut.xtrg.xthy_g1) i(vsense) i(vstlp) v(svt) i(vvt)
set rail = vdd
let tend_s = 5.11u
let tstop_s = tend_s + tafter
let ttail_s = tstop_s - 2u
let tlast_s = tstop_s - 10n
set tend = "$&tend_s"
set tstop = "$&tstop_s"
set ttail = "$&ttail_s"
tran 200p $tstop 0 10n uic
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1
.endc
.include gates.inc
.control

* clamp voltage and pulse current
meas tran v_clamp_v avg v(vdd) from=5.07u to=5.09u
meas tran i_pulse_a avg i(vstlp) from=5.07u to=5.09u

* rail before the pulse and at the end
meas tran vrail_pre_v find v(vdd) at=4u
meas tran vrail_end_v find v(vdd) at=$&tlast_s
.endc
.include release.inc
.end
