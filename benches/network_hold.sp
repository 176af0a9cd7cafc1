sevrail network_hold: far HBM to 700 ns, zapped pad and far gate hold
* ==========================================================================
* network_hold.sp : far HBM, zapped pad and far gate margin at 600 ns
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_sense.spice
.param rsup  = 10
.param rfix  = {rsup}
.param rseg  = 0.25
.param tramp = 2u
.param t0    = 5u
.param tref  = 5.7u
.param vhbm  = 1500
.include fixture.inc
.include network.inc
.include network_zap.inc

* supply at the trigger's end, TM held low at the trigger's VSS
Vpadd  vdd  vdd1 0
Vpads  vss1 0    0
Rtm    tm   vss1 50

* The run stops 700 ns into the stress, past 4.6 time constants of the
* discharge, where the pad has fallen from its peak. The whole run of the
* network_hbm bench reads the same peak (design note on the network).
.control
save v(vddfar) v(vssfar) v(trigfar) v(xfar.gate) v(trig1) v(vss1) v(svt) i(vvt)
set tstress = 5u
tran 100p 5.7u 0 10n uic
.endc
.include network_far.inc
.end
