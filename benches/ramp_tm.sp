sevrail ramp_tm: supply ramp with the test pin held high
* ==========================================================================
* ramp_tm.sp : TM high through power-up, sink and release
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param rate  = 1e6
.param tramp = {vdd/rate}
.param tmoff = {vdd/rate+5u}
.param tref  = {tmoff+15u}
.csparam tmoff = {tmoff}
.include fixture.inc

* device under test
Xdut   vdd  0    tm   sevrail

* tester driver, 50 ohm, high with the supply from the start, falls 5 us
* after the top of the ramp
Vtm    tmd  0    PWL(0 0 {tramp} {vdd} {tmoff} {vdd} {tmoff+10n} 0)
Rtm    tmd  tm   50

.control
save v(vdd) v(tm) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate) v(xdut.trig) v(xdut.xtrg.xthy_g1) i(vsense) v(svt) i(vvt)
set rail = vdd
let tend_s = tmoff + 10n
let tstop_s = tend_s + 13u
let ttail_s = tstop_s - 2u
let tlast_s = tmoff - 10n
set tend = "$&tend_s"
set tstop = "$&tstop_s"
set ttail = "$&ttail_s"
tran 200p $tstop 0 10n uic
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1
.endc
.include gates.inc
.control

* sink current just before TM falls
meas tran i_sink_a find i(vsense) at=$&tlast_s
let i_sink_ma = i_sink_a*1e3
echo "i_sink_ma = $&i_sink_ma"
.endc
.include release.inc
.end
