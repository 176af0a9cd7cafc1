* ==========================================================================
* sevrail.spice : rail clamp top level, wiring only
* ==========================================================================
.subckt sevrail VDD VSS TM
XTRG  VDD VSS TM TRIG HOLD_N       sevrail_trigger
XS1   VDD VSS TRIG HOLD_N          sevrail_slice
XS2   VDD VSS TRIG HOLD_N          sevrail_slice
XS3   VDD VSS TRIG HOLD_N          sevrail_slice
XS4   VDD VSS TRIG HOLD_N          sevrail_slice
.ends sevrail
