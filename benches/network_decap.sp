sevrail network_decap: far HBM with the trigger's pad decoupled
* ==========================================================================
* network_decap.sp : far HBM, supply sinks and sources at the trigger
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_sense.spice
.param rsup  = 1
.param rseg  = 0.25
.param tramp = 2u
.param t0    = 5u
.param vhbm  = 1500
.param trun  = 5.7u
.csparam trun = {trun}
.include network.inc
.include network_zap.inc
.include network_decoupled.inc
.include network_far.inc
.end
