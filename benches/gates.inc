* ==========================================================================
* gates.inc : worst of the four slices' clamp gates
* ==========================================================================
* Needs the control variable rail, the node each slice's margin is read
* against. margin_N is VDD - GATE of slice N, and margin is the least of the
* four at every point: it passes |Vtp| with the latest slice and falls with
* the first. gate is the gate that margin stands for. Each probe is spelt
* out, so that signoff renames it where the whole macro is extracted.
.control
let margin_1 = v($rail) - v(xdut.xs1.gate)
let margin_2 = v($rail) - v(xdut.xs2.gate)
let margin_3 = v($rail) - v(xdut.xs3.gate)
let margin_4 = v($rail) - v(xdut.xs4.gate)
let margin_12 = (margin_1 + margin_2 - abs(margin_1 - margin_2))/2
let margin_34 = (margin_3 + margin_4 - abs(margin_3 - margin_4))/2
let margin = (margin_12 + margin_34 - abs(margin_12 - margin_34))/2
let gate = v($rail) - margin
.endc
