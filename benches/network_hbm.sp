sevrail network_hbm: 1.5 kV HBM on the far slice's pad pair
* ==========================================================================
* network_hbm.sp : far HBM, zapped pad, far gate, hold and release
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_sense.spice
.param rsup  = 10
.param rfix  = {rsup}
.param rseg  = 0.25
.param tramp = 2u
.param t0    = 5u
.param trun  = 10u
.param tref  = {trun}
.param vhbm  = 1500
.csparam trun = {trun}
.include fixture.inc
.include network.inc
.include network_zap.inc

* supply at the trigger's end, TM held low at the trigger's VSS
Vpadd  vdd  vdd1 0
Vpads  vss1 0    0
Rtm    tm   vss1 50

.control
save v(vdd) v(vddfar) v(vssfar) v(trigfar) v(xfar.gate) v(xtrg.xthy.g1) v(trig1) v(vss1)
save i(vsense) i(vifar) v(svt) i(vvt)

* release read from the discharge's start; trun sets the run length
set tstress = 5u
set tend = 5u
let tstop_s = trun
let ttail_s = trun - 2u
set tstop = "$&tstop_s"
set ttail = "$&ttail_s"
tran 100p $tstop 0 10n uic
.endc
.include network_far.inc
.include network_release.inc
.end
