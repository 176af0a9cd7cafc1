sevrail network_midsupply: far HBM, supply pad between slices 2 and 3
* ==========================================================================
* network_midsupply.sp : far HBM, supply at the middle of the line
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

* supply pad pair halfway between slices 2 and 3, with no slice of its own,
* TM held low at the trigger's VSS
Vpadd  vdd  vddm 0
Vpads  vssm 0    0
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
