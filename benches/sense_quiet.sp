sevrail sense_quiet: small fast step of the sense cell's rail, TRIG and G1
* ==========================================================================
* sense_quiet.sp : sense cell on a small fast rail step, TRIG and G1
* ==========================================================================
.include ../cells/sevrail_sense.spice
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_driver.spice
.include ../cells/sevrail_clamp.spice
.param rsup  = 0.1
.param tramp = 2u
.param t0    = 5u
.param tstop = 5.2u
.param vstep = 0.5
.csparam tstop = {tstop}
.include sense_load.inc

* sense cell's own rail, up with the supply, then 0.5 V above it in 100 ps
Vlocal local 0   PWL(0 0 {tramp} {vdd} {t0} {vdd} {t0+100p} {vdd+vstep})

.control
save v(trig1) v(xtrg.xthy.g1)
tran 10p $&tstop 0 10n uic
meas tran trig_before_v find v(trig1) at=4.999u
meas tran trig_max_v max v(trig1) from=5u
let trig_lift_v = trig_max_v - trig_before_v
echo "trig_lift_v = $&trig_lift_v"
meas tran g1_peak_v max v(xtrg.xthy.g1) from=5u
.endc
.end
