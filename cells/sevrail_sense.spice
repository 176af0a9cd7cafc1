* ==========================================================================
* sevrail_sense.spice : remote rail-edge sense, pulls TRIG up
* ==========================================================================
.subckt sevrail_sense VDD VSS TRIG

* detector, C_S and R_S
XSC   VDD  SD   VDD  VDD  sg13_hv_pmos w=20u l=5u ng=2
XSR   SD   VSS  VSS  rhigh w=0.5u l=7.5u b=3

* inverter, threshold held high
XSIP  SN   SD   VDD  VDD  sg13_hv_pmos w=2u  l=0.5u ng=1
XSIN  SN   SD   VSS  VSS  sg13_hv_nmos w=1u  l=1u   ng=1

* TRIG pull-up
XSPU  TRIG SN   VDD  VDD  sg13_hv_pmos w=30u l=0.5u ng=3

.ends sevrail_sense
