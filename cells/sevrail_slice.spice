* ==========================================================================
* sevrail_slice.spice : clamp slice, wiring only
* ==========================================================================
.subckt sevrail_slice VDD VSS TRIG HOLD_N
XDRV  VDD VSS HOLD_N TRIG GATE     sevrail_driver
XCLP  VDD VSS GATE                 sevrail_clamp
.ends sevrail_slice
