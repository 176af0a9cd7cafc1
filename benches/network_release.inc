* ==========================================================================
* network_release.inc : hold, release and far gate falls after a far HBM
* ==========================================================================
* Needs network_far.inc first, the control variables tend (stress end),
* tstop and ttail (tstop less 2 us) and the vector margin. The hold and the
* release are measured as in the compact clamp's hbm bench, the gate at
* the far slice and the current in the supply at the trigger's end.
.control
* hold, to the far gate's turn-off or the thyristor's reset
let t_turn_on = 0
meas tran t_turn_on when margin=vtp_v rise=1 from=$tstress
let t_moff = $tstop
meas tran t_moff when margin=vtp_v fall=1 from=$tstress
let t_set = $tstop
meas tran t_set when v(xtrg.xthy.g1)=0.5 rise=1 from=$tstress
let t_reset = $tstop
meas tran t_reset when v(xtrg.xthy.g1)=0.25 fall=1 from=$&t_set
let t_end = t_moff
if t_reset lt t_moff
  let t_end = t_reset
end
let t_hold_ns = (t_end - $tstress)*1e9
if t_turn_on eq 0
  let t_hold_ns = 0
end
echo "t_hold_ns = $&t_hold_ns"

* TRIG after the reset, the higher of the trigger's and the far kick's
* Read from the reset, or from 300 ns (7 detector time constants) after the
* stress where the thyristor reset earlier, so the stress's own TRIG and the
* sense cells' lift are out. A pair that never reset is read over the last
* 2 us.
let t_after = t_reset
let t_quiet = $tend + 3e-7
if t_after lt t_quiet
  let t_after = t_quiet
end
if t_after gt $ttail
  let t_after = $ttail
end
let trig_near_rest = v(trig1) - v(vss1)
let trig_far_rest = v(trigfar) - v(vssfar)
meas tran trig_near_after_v max trig_near_rest from=$&t_after to=$tstop
meas tran trig_far_after_v max trig_far_rest from=$&t_after to=$tstop
let trig_after_v = trig_near_after_v
if trig_far_after_v gt trig_after_v
  let trig_after_v = trig_far_after_v
end
echo "trig_after_v = $&trig_after_v"

* release, the last falling crossing of 10 uA in the supply current
let isup = i(vsense)
let t_fall = $tstop
meas tran t_fall when isup=10u fall=last from=$tend
meas tran i_after_max max isup from=$tend to=$tstop
meas tran i_tail_max max isup from=$ttail to=$tstop
let t_release_us = (t_fall - $tend)*1e6
if i_after_max lt 10u
  let t_release_us = 0
end
if i_tail_max ge 10u
  let t_release_us = ($tstop - $tend)*1e6
end
echo "t_release_us = $&t_release_us"

* far gate falls, each a rising crossing of |Vtp| by the margin
let on = margin gt vtp_v
let npts = length(on)
let steps = on[1,npts-1] - on[0,npts-2]
let rises = steps gt 0
let gate_falls = mean(rises)*(npts-1)
echo "gate_falls = $&gate_falls"
.endc
