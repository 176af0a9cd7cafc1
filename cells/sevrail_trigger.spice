* ==========================================================================
* sevrail_trigger.spice : clamp trigger, wiring only
* ==========================================================================
.subckt sevrail_trigger VDD VSS TM TRIG HOLD_N
XDET  VDD VSS TRIG                 sevrail_detect
XTHY  VDD VSS TRIG TM HOLD_N       sevrail_thyristor
.ends sevrail_trigger
