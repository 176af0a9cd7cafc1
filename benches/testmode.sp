sevrail testmode: tester pulse on TM, sink current and release
* ==========================================================================
* testmode.sp : TM pulse, sink current and release
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = 2u
.param t0    = 5u
.param tpulse = 2u
* run after the pulse: 13 us gives the release its 5 us, the tail check its
* last 2 us, and room between; a row that judges only the pulse may shorten it
.param tafter = 13u
.param tref  = {t0+tpulse+tafter+2u}
.csparam tpulse = {tpulse}
.csparam tafter = {tafter}
.include fixture.inc

* device under test
Xdut   vdd  0    tm   sevrail

* tester driver, 50 ohm, 10 ns edges, high for tpulse (2 us) at the supply level
Vtm    tmd  0    PWL(0 0 {t0} 0 {t0+10n} {vdd} {t0+tpulse} {vdd} {t0+tpulse+10n} 0)
Rtm    tmd  tm   50

.control
save v(vdd) v(tm) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate) v(xdut.trig) v(xdut.xtrg.xthy_g1) i(vsense) v(svt) i(vvt)
set rail = vdd
let tend_s = 5u + tpulse + 10n
let tstop_s = tend_s + tafter
let ttail_s = tstop_s - 2u
let tlast_s = 5u + tpulse - 10n
set tend = "$&tend_s"
set tstop = "$&tstop_s"
set ttail = "$&ttail_s"
tran 200p $tstop 0 10n uic
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1
.endc
.include gates.inc
.control

* sink current just before TM falls, and its least value over the pulse
* from 200 ns after TM rises
meas tran i_sink_a find i(vsense) at=$&tlast_s
let i_sink_ma = i_sink_a*1e3
echo "i_sink_ma = $&i_sink_ma"
meas tran i_sink_min_a min i(vsense) from=5.2u to=$&tlast_s
let i_sink_min_ma = i_sink_min_a*1e3
echo "i_sink_min_ma = $&i_sink_min_ma"

* thyristor state during the pulse, so that the test exercises the set device
meas tran g1_test_v max v(xdut.xtrg.xthy_g1) from=5u to=$&tend_s

* waveforms for the datasheet plot, in this run's own folder
set wr_singlescale
wrdata testmode_wave.txt v(vdd) gate i(vsense) v(tm)
.endc
.include release.inc
.control
* A test pin that sinks under 5 mA reads as never released. The figure is
* then printed a second time, and every value printed is judged.
if i_sink_ma lt 5
  let t_release_us = ($tstop - $tend)*1e6
  echo "t_release_us = $&t_release_us"
end
.endc
.end
