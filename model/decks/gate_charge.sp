sevrail model gate_charge: clamp gate charge from VDD to VSS
* ==========================================================================
* gate_charge.sp : gate capacitance of driver, clamp and wiring
* ==========================================================================
* stiff supply, one slice; the gate is swung by a source, TRIG held on VSS
Vsup   vdd  0    DC {vdd}
Xdrv   vdd  0    vdd  0    gated sevrail_driver
Xclamp vdd  0    gate sevrail_clamp
Vgate  gs   0    PWL(0 {vdd} 1n {vdd} 11n 0)
Rgate  gs   gate 1
Vsgate gated gate 0
Cwgd   gate vdd  0.325p
Cwgs   gate 0    0.4p
.control
save v(gate) i(vgate)
tran 10p 12n 0 20p
* charge into the gate node from the source, clamp and wiring included
let q = integ(-i(vgate))
let last = length(q) - 1
let swing = v(gate)[0] - v(gate)[last]
let c_gate_pf = -q[last]/swing*1e12
echo "c_gate_pf = $&c_gate_pf"
.endc
.end
