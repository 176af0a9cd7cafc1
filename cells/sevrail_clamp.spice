* ==========================================================================
* sevrail_clamp.spice : thick-oxide PMOS rail clamp
* ==========================================================================
.subckt sevrail_clamp VDD VSS GATE

* main clamp
* 600 fingers of 20 um at L = 0.5 um, 12 mm in all, for 2.9 V at 1 A at ss, 105 C
XMC   VSS  GATE VDD  VDD  sg13_hv_pmos w=12000u l=0.5u ng=600

* estimated wire load, gate bus
CWGATE GATE VSS 0.3p
.ends sevrail_clamp
