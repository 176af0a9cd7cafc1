* ==========================================================================
* sevrail_clamp.spice : one slice's thick-oxide PMOS rail clamp
* ==========================================================================
.subckt sevrail_clamp VDD VSS GATE

* slice clamp
* 3 mm at L = 0.5 um. Four slices make the 12 mm that 1 A needs:
* hv_idsat.csv gives 102.8 uA/um at 2.9 V, ss, 105 C, so 9.7 mm, and 12 mm
* keeps 24 % margin. 0.1 nA off-current at tt, 27 C.
* 160 fingers of 18.75 um, drawn in two rows that share one gate bar. Every
* p+ point then lies within the 20 um of LU.a from a well tie below or above
* the pair, so the rows need no tie between them and the slice keeps within
* its 5,000 um2.
XMC   VSS  GATE VDD  VDD  sg13_hv_pmos w=3000u l=0.5u ng=160

.ends sevrail_clamp
