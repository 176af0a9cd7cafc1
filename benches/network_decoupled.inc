* ==========================================================================
* network_decoupled.inc : decoupled supply at the trigger, far HBM run
* ==========================================================================
* Needs a network include first and the parameters trun, tramp and rsup.
* A board's decoupling holds the trigger's rail behind rsup and sinks the
* part of the discharge that reaches it, so the trigger's own rail barely
* moves and the far zap must be sensed where it lands.
Vsup   sup  0    PWL(0 0 {tramp} {vdd})
Rsup   sup  vdd1 {rsup}
Vpads  vss1 0    0
Rtm    tm   vss1 50

* clamp threshold reference, as in fixture.inc
Vvt    svt  0    PWL(0 0 {trun} 2)
XVT    0    0    svt  svt  sg13_hv_pmos w=20u l=0.5u ng=1

.control
save v(vdd1) v(vddfar) v(vssfar) v(trigfar) v(xfar.gate) v(trig1) v(vss1)
save v(xtrg.xthy.g1) v(svt) i(vvt)
set tstress = 5u
let tstop_s = trun
set tstop = "$&tstop_s"
tran 100p $tstop 0 10n uic

* thyristor's state beside TRIG at the trigger, and its hold from the
* stress's start; a hold still running at the end reads the run's length
meas tran g1_peak_v max v(xtrg.xthy.g1) from=5u
meas tran vdd_trigger_v max v(vdd1) from=5u
let t_set = $tstop
meas tran t_set when v(xtrg.xthy.g1)=0.5 rise=1 from=5u
let t_reset = $tstop
meas tran t_reset when v(xtrg.xthy.g1)=0.25 fall=1 from=$&t_set
let t_hold_ns = (t_reset - 5u)*1e9
if t_set ge $tstop
  let t_hold_ns = 0
end
echo "t_hold_ns = $&t_hold_ns"
.endc
