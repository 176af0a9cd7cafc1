* ==========================================================================
* hold.inc : clamp hold time under a stress
* ==========================================================================
* Needs the control variables tstress (stress start) and tstop, the vector
* margin (VDD - GATE) and vtp_v. The hold ends at the first of two events:
* the gate margin falling below the clamp's threshold, or the thyristor's
* reset, G1 falling through 0.25 V once it has been set (G1 above 0.5 V).
* A weak discharge lifts G1 slowly, and G1 may dip back across 0.25 V on
* its way up; that dip is not a reset. A clamp that never turned on holds
* for 0 ns. G1 is probed by its name in the drawn trigger's extracted
* netlist, xthy_g1, because signoff renames the inner nets of an extracted
* cell only where the deck places that cell itself, and here it sits under
* the wiring-only top level.
.control
let t_turn_on = 0
meas tran t_turn_on when margin=vtp_v rise=1 from=$tstress
let t_moff = $tstop
meas tran t_moff when margin=vtp_v fall=1 from=$tstress
let t_set = $tstop
meas tran t_set when v(xdut.xtrg.xthy_g1)=0.5 rise=1 from=$tstress
let t_reset = $tstop
meas tran t_reset when v(xdut.xtrg.xthy_g1)=0.25 fall=1 from=$&t_set
let t_end = t_moff
if t_reset lt t_moff
  let t_end = t_reset
end
let t_hold_ns = (t_end - $tstress)*1e9
if t_turn_on eq 0
  let t_hold_ns = 0
end
echo "t_hold_ns = $&t_hold_ns"
.endc
