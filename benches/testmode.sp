sevrail testmode: tester pulse on TM, sink current and release
* ==========================================================================
* testmode.sp : TM pulse, sink current and release
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = 2u
.param t0    = 5u
.param tref  = 20u
.include fixture.inc

* device under test
Xdut   vdd  0    tm   sevrail

* tester driver, 50 ohm, 10 ns edges, high for 2 us at the supply level
Vtm    tmd  0    PWL(0 0 {t0} 0 {t0+10n} {vdd} {t0+2u} {vdd} {t0+2.01u} 0)
Rtm    tmd  tm   50

.control
save v(vdd) v(tm) v(xdut.gate) v(xdut.trig) v(xdut.xthy.g1) i(vsense) v(svt) i(vvt)
set tend = 7.01u
set tstop = 20u
set ttail = 18u
tran 200p $tstop 0 10n uic
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1
let margin = v(vdd) - v(xdut.gate)

* sink current just before TM falls
meas tran i_sink_a find i(vsense) at=6.99u
let i_sink_ma = i_sink_a*1e3
echo "i_sink_ma = $&i_sink_ma"

* thyristor state during the pulse, so that the test exercises the set device
meas tran g1_test_v max v(xdut.xthy.g1) from=5u to=7u

* waveforms for the datasheet plot, in this run's own folder
set wr_singlescale
wrdata testmode_wave.txt v(vdd) v(xdut.gate) i(vsense) v(tm)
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
