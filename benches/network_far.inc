* ==========================================================================
* network_far.inc : zapped pad and far gate under a far HBM
* ==========================================================================
* Needs the control variable tstress (stress start) and a finished
* transient that runs at least 600 ns past it. The gate is read against the
* far slice's own rails.
.control
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1

* zapped pad, and the far gate margin at its peak
let pad = v(vddfar) - v(vssfar)
let margin = v(vddfar) - v(xfar.gate)
meas tran vpeak_v max pad from=4.9u
meas tran t_peak max_at pad from=4.9u
meas tran gate_margin_peak_v find margin at=$&t_peak

* far gate against its own VSS 5 ns into the stress, as network_kick reads it
let gate_far = v(xfar.gate) - v(vssfar)
meas tran gate_kick_v find gate_far at=5.005u

* TRIG at the far kick, against the far slice's VSS, and at the trigger
let trig_far = v(trigfar) - v(vssfar)
meas tran trig_far_v max trig_far from=$tstress to=5.1u
let trig_near = v(trig1) - v(vss1)
meas tran trig_near_v max trig_near from=$tstress to=5.1u

* TRIG's lag from the trigger to the far kick, at 0.5 V
* With the trigger's pad decoupled TRIG may stay under 0.5 V at the trigger,
* and then no lag is printed.
let t_trig_near = 0
let t_trig_far = 0
meas tran t_trig_near when trig_near=0.5 rise=1 from=$tstress
meas tran t_trig_far when trig_far=0.5 rise=1 from=$tstress
if t_trig_near gt 0 and t_trig_far gt 0
  let trig_lag_ps = (t_trig_far - t_trig_near)*1e12
  echo "trig_lag_ps = $&trig_lag_ps"
end

* far gate margin 600 ns into the stress, less |Vtp|
meas tran margin_600_v find margin at=5.6u
let hold_margin_v = margin_600_v - vtp_v
echo "hold_margin_v = $&hold_margin_v"
.endc
