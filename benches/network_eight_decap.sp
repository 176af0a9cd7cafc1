sevrail network_eight_decap: far HBM on eight slices, trigger's pad decoupled
* ==========================================================================
* network_eight_decap.sp : far HBM, eight slices, decoupled supply
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_sense.spice
.param rsup  = 0.3
.param rseg  = 0.25
.param tramp = 2u
.param t0    = 5u
.param vhbm  = 1500
.param trun  = 5.7u
.csparam trun = {trun}
.include network_eight.inc
.include network_zap.inc
.include network_decoupled.inc
.include network_far.inc
.end
