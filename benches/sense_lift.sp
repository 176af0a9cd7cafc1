sevrail sense_lift: far rail step at the sense cell, thyristor set time
* ==========================================================================
* sense_lift.sp : sense cell on a far rail step, thyristor set time
* ==========================================================================
.include ../cells/sevrail_sense.spice
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_driver.spice
.include ../cells/sevrail_clamp.spice
.param rsup  = 0.1
.param tramp = 2u
.param t0    = 5u
.param tstop = 5.1u
.param vstep = 1.3
.csparam tstop = {tstop}
.include sense_load.inc

* sense cell's own rail, up with the supply, then 1.3 V above it in 1 ns
Vlocal local 0   PWL(0 0 {tramp} {vdd} {t0} {vdd} {t0+1n} {vdd+vstep})

* G1 past 0.5 V from the step's start. A run in which the thyristor never
* sets reads the run's length, 100 ns.
.control
save v(trig1) v(trigfar) v(xtrg.xthy.g1)
tran 10p $&tstop 0 10n uic
let t_set = tstop
meas tran t_set when v(xtrg.xthy.g1)=0.5 rise=1 from=5u
let t_set_ns = (t_set - 5u)*1e9
echo "t_set_ns = $&t_set_ns"
meas tran trig_peak_v max v(trig1) from=5u
.endc
.end
