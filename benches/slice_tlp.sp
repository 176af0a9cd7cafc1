sevrail slice_tlp: one slice, a quarter of the 1 A pulse, TRIG high
* ==========================================================================
* slice_tlp.sp : slice alone, 0.25 A 100 ns pulse, rail voltage
* ==========================================================================
.include ../cells/sevrail_slice.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = 2u
.param t0    = 5u
.param tafter = 1u
.param tref  = {t0+110n+tafter}
.csparam tafter = {tafter}
.include fixture.inc

* slice under test, its kick held on by TRIG at the rail and its hold path
* idle, so the kick alone keeps the clamp on
Xdut   vdd  0    vdd  vdd  sevrail_slice

* TLP, 15.8 V behind 50 ohm, 0.25 A into 3.3 V, 10 ns edges, one-way
Vtlp   tl   0    PWL(0 0 {t0} 0 {t0+10n} 15.8 {t0+100n} 15.8 {t0+110n} 0)
Btlp   0    ntl  I = (max(v(tl)-v(vdd),0) + 1e-4*ln(1+exp(-abs(v(tl)-v(vdd))/1e-4)))/50
Vstlp  ntl  vdd  0

.control
save v(vdd) v(xdut.gate) i(vstlp)
let tstop_s = 5.11u + tafter
set tstop = "$&tstop_s"
tran 200p $tstop 0 10n uic

* clamp voltage and pulse current late in the pulse
meas tran v_clamp_v avg v(vdd) from=5.07u to=5.09u
meas tran i_pulse_a avg i(vstlp) from=5.07u to=5.09u
meas tran gate_v avg v(xdut.gate) from=5.07u to=5.09u
.endc
.end
