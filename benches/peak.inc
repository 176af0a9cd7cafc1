* ==========================================================================
* peak.inc : peak rail and the gate margin at that moment
* ==========================================================================
* Needs the control variable tpeak_from and the vector margin (VDD - GATE).
.control
meas tran vpeak_v max v(vdd) from=$tpeak_from
meas tran t_peak max_at v(vdd) from=$tpeak_from
meas tran gate_margin_peak_v find margin at=$&t_peak
.endc
