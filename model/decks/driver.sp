sevrail model driver: current that the driver sinks from GATE
* ==========================================================================
* driver.sp : kick I(TRIG, GATE) and gate capacitance for the model
* ==========================================================================
* stiff supply, one slice's driver with its clamp; HOLD_N idle (high), then
* held (low)
.param hold = 1
Vsup   vdd  0    DC {vdd}
Vhold  holdn 0   DC {hold*vdd}
Xdrv   vdd  0    holdn trig gated sevrail_driver
Xclamp vdd  0    gate sevrail_clamp
Vgate  gate 0    DC 0
Vsgate gated gate 0
Vtrig  trig 0    DC 0
* wiring of GATE, a quarter of the one-clamp estimate
Cwgd   gate vdd  0.325p
Cwgs   gate 0    0.4p
.control
save i(vsgate)
* current out of the driver's GATE pin, TRIG swept inside, GATE outside
* GATE goes below VSS while the rail falls after a discharge, where the
* hold pull-down conducts backwards and holds it near VSS.
dc Vtrig 0 3 0.05 Vgate -1 3 0.1
let i_idle = i(vsgate)
set wr_singlescale
wrdata driver_idle.txt i_idle
alterparam hold = 0
reset
dc Vtrig 0 3 0.05 Vgate -1 3 0.1
let i_held = i(vsgate)
wrdata driver_held.txt i_held
let points = length(i_held)
echo "driver_points = $&points"
.endc
.end
