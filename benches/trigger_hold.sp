sevrail trigger_hold: trigger alone, hold from a TRIG pulse
* ==========================================================================
* trigger_hold.sp : trigger alone, HOLD_N low time after a TRIG pulse
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.param rsup  = 10
.param vstress = 2.5
.param tset  = 5u

* supply at vdd, lifted to 2.5 V for 100 ns as a 1 A pulse holds the
* clamped rail, sinks as well as sources
Vsup   sup  0    PWL(0 0 2u {vdd} {tset} {vdd} {tset+10n} {vstress} {tset+100n} {vstress} {tset+110n} {vdd})
Rsup   sup  vdd  {rsup}

* trigger with TM low; HOLD_N loaded with four slices' hold inverters and
* the bus of the compact macro
Xdut   vdd  0    0    trig holdn sevrail_trigger
Cwh    holdn 0   0.1p

* TRIG driven high through the stress, over the detector's own R_D
Vtrg   ts   0    PWL(0 0 {tset} 0 {tset+2n} 2 {tset+100n} 2 {tset+102n} 0)
Rtrg   ts   trig 1k

.control
save v(vdd) v(trig) v(holdn)
tran 2n 9u 0 10n uic

* hold: HOLD_N below half the rail, from the pulse's start
let half = v(vdd)/2
let low = v(holdn) - half
meas tran t_low when low=0 fall=1 from=4.9u
let t_high = 9u
meas tran t_high when low=0 rise=1 from=5.01u
let t_hold_ns = (t_high - t_low)*1e9
echo "t_hold_ns = $&t_hold_ns"
.endc
.end
