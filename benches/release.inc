* ==========================================================================
* release.inc : release time, TRIG after release, GATE falls
* ==========================================================================
* Needs the control variables tend (the stress end), tstop and ttail
* (tstop less 2 us), and the vectors margin and margin_1 to margin_4 of
* gates.inc. The release is the last falling crossing of 10 uA in the
* supply current. A run whose current is not below 10 uA over its last 2 us
* reads as the whole run length, and one whose current never reaches 10 uA
* after the stress reads 0.
.control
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

* TRIG peak after the thyristor resets
* Read from the reset, or from 300 ns (7 detector time constants) after the
* stress where the thyristor reset earlier, so the stress's own TRIG is out.
let t_quiet = $tend + 3e-7
let t_reset = t_quiet
meas tran t_reset when v(xdut.xtrg.xthy_g1)=0.25 fall=last from=$tend
let t_after = t_reset
if t_after lt t_quiet
  let t_after = t_quiet
end
meas tran trig_after_v max v(xdut.trig) from=$&t_after to=$tstop

* GATE falls of each slice, each a rising crossing of |Vtp| by VDD - GATE.
* gate_falls is the count that strays furthest from one: the most where a
* slice fell more than once, else the fewest.
let falls_most = 0
let falls_fewest = 1e9
foreach slice 1 2 3 4
  let on = margin_{$slice} gt vtp_v
  let npts = length(on)
  let steps = on[1,npts-1] - on[0,npts-2]
  let rises = steps gt 0
  let falls = mean(rises)*(npts-1)
  echo "gate_falls_{$slice} = $&falls"
  if falls gt falls_most
    let falls_most = falls
  end
  if falls lt falls_fewest
    let falls_fewest = falls
  end
end
let gate_falls = falls_fewest
if falls_most gt 1
  let gate_falls = falls_most
end
echo "gate_falls = $&gate_falls"
.endc
