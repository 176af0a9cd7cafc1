* ==========================================================================
* sevrail_clamp.spice : thick-oxide PMOS rail clamp
* ==========================================================================
.subckt sevrail_clamp VDD VSS GATE

* main clamp
* 600 fingers of 20 um at L = 0.5 um, 12 mm in all. hv_idsat.csv gives
* 102.8 uA/um at 2.9 V, ss, 105 C, so 1 A needs 9.7 mm and 12 mm keeps 24 %
* margin. hv_ioff.csv gives 0.035 pA/um at tt, 27 C, 0.42 nA for the array.
XMC   VSS  GATE VDD  VDD  sg13_hv_pmos w=12000u l=0.5u ng=600

.ends sevrail_clamp
