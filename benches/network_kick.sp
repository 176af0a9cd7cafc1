sevrail network_kick: far HBM edge, far slice's kicked gate
* ==========================================================================
* network_kick.sp : far gate against its own VSS 5 ns into the far HBM
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_sense.spice
.param rsup  = 10
.param rfix  = {rsup}
.param rseg  = 0.25
.param tramp = 2u
.param t0    = 5u
.param tref  = 5.01u
.param vhbm  = 1500
.include fixture.inc
.include network.inc
.include network_zap.inc

* supply at the trigger's end, TM held low at the trigger's VSS
Vpadd  vdd  vdd1 0
Vpads  vss1 0    0
Rtm    tm   vss1 50

* Far gate 5 ns into the stress. The kick has pulled it to within 0.5 V of
* the far VSS by then at every corner, unpowered and powered, while a gate
* left to C_G sits near 1 V or above and the thyristor's hold path has only
* begun to pull it (design note on the network, section 2.1).
.control
save v(vddfar) v(vssfar) v(trigfar) v(xfar.gate)
tran 10p 5.01u 0 10n uic
let gate_far = v(xfar.gate) - v(vssfar)
let trig_far = v(trigfar) - v(vssfar)
let pad = v(vddfar) - v(vssfar)
meas tran gate_kick_v find gate_far at=5.005u
meas tran trig_far_v max trig_far from=5u to=5.01u
meas tran vpad_v find pad at=5.005u
.endc
.end
