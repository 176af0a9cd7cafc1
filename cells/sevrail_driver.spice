* ==========================================================================
* sevrail_driver.spice : clamp gate driver with TRIG kick
* ==========================================================================
.subckt sevrail_driver VDD VSS HOLD_N TRIG GATE

* kick
* 400 um at L = 0.6 um, 438 uA/um at 2.9 V (hv_idsat.csv, tt, -40 C). The
* width comes from the powered HBM runs at slow, -40 C, 1.32 V, where wider
* kicks gain little.
XMK   GATE TRIG VSS  VSS  sg13_hv_nmos w=400u l=0.6u ng=20

* hold path, HOLD_N low pulls GATE low
XIHP  H    HOLD_N VDD VDD sg13_hv_pmos w=4u  l=0.5u ng=1
XIHN  H    HOLD_N VSS VSS sg13_hv_nmos w=2u  l=0.6u ng=1
XMD   GATE H    VSS  VSS  sg13_hv_nmos w=20u l=0.6u ng=2

* current-limited pull-up
* switch MU in series with rhigh R_U (about 20 kohm). With the 15 to 19 pF
* that the clamp gate presents over the supply swing, GATE rises over several
* hundred ns on release, so the rail steps slowly and TRIG stays below the
* set threshold. A resistor, not a long PMOS, because the latched
* rail can sit below |Vtp| + 0.2 V at ss, -40 C.
XMU   PU   H    VDD  VDD  sg13_hv_pmos w=4u  l=0.5u ng=1
XRU   PU   GATE VSS  rhigh w=1u l=14u

* estimated wire loads
CWH   H    VSS  10f
.ends sevrail_driver
