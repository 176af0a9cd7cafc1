sevrail cycle: supply cycled while a test pulse holds the clamp on
* ==========================================================================
* cycle.sp : power cycle while set, peak current on the ramp back
* ==========================================================================
* The supply sinks as well as sources, so that it pulls the set clamp's
* rail to 0 V. The tester's driver follows the supply down and stays low.
.include ../cells/sevrail.spice
.param rate  = 1e5
.param rsup  = 10
.param t0    = 5u
.param tup   = {t0+3u+vdd/rate}
.csparam tup = {tup}

* supply, up in 2 us, down to 0 V over 1 us from 1 us into the pulse,
* 1 us at 0 V, back at rate
Vsup   sup  0    PWL(0 0 2u {vdd} {t0+1u} {vdd} {t0+2u} 0 {t0+3u} 0 {tup} {vdd})
Rsup   sup  nsup {rsup}
Vsense nsup vdd  0

* device under test
Xdut   vdd  0    tm   sevrail

* tester driver, 50 ohm, high from t0 until the supply falls
Vtm    tmd  0    PWL(0 0 {t0} 0 {t0+10n} {vdd} {t0+1u} {vdd} {t0+2u} 0)
Rtm    tmd  tm   50

.control
save v(vdd) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate) v(xdut.xtrg.xthy_g1) i(vsense)
let tstop_s = tup + 5u
set tstop = "$&tstop_s"
tran 200p $tstop 0 10n uic

* clamp on before the cycle
meas tran i_set_a find i(vsense) at=5.9u
let i_set_ma = i_set_a*1e3
echo "i_set_ma = $&i_set_ma"

* peak supply current from the start of the ramp back to 5 us after it
meas tran i_peak_a max i(vsense) from=8u to=$tstop
let i_peak_ma = i_peak_a*1e3
echo "i_peak_ma = $&i_peak_ma"
let tlast = $tstop - 10n
meas tran i_end_a find i(vsense) at=$&tlast
let i_end_ua = i_end_a*1e6
echo "i_end_ua = $&i_end_ua"
.endc
.end
