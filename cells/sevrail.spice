* ==========================================================================
* sevrail.spice : rail clamp top level, wiring only
* ==========================================================================
.subckt sevrail VDD VSS TM
XDET  VDD VSS TRIG                 sevrail_detect
XTHY  VDD VSS TRIG TM HOLD_N       sevrail_thyristor
XDRV  VDD VSS HOLD_N TRIG GATE     sevrail_driver
XCLP  VDD VSS GATE                 sevrail_clamp
.ends sevrail
