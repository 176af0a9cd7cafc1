* ==========================================================================
* sevrail_driver.spice : clamp gate driver with TRIG kick
* ==========================================================================
.subckt sevrail_driver VDD VSS HOLD_N TRIG GATE

* kick
* 800 um at L = 0.6 um, 438 uA/um at 2.9 V (hv_idsat.csv, tt, -40 C). Sized
* with the drawn clamp, whose 600 finger devices let GATE follow VDD closely
* on a powered HBM edge (design note on the extracted turn-on).
XMK   GATE TRIG VSS  VSS  sg13_hv_nmos w=800u l=0.6u ng=40

* gate coupling capacitor C_G
* hv NMOS in inversion, 4.4 fF/um2 above 1 V, about 17.6 pF. It holds GATE
* back by about half of a fast rail edge before the kick conducts.
XCG   VSS  GATE VSS  VSS  sg13_hv_nmos w=800u l=5u ng=40

* hold path, HOLD_N low pulls GATE low
XIHP  H    HOLD_N VDD VDD sg13_hv_pmos w=4u  l=0.5u ng=1
XIHN  H    HOLD_N VSS VSS sg13_hv_nmos w=2u  l=0.6u ng=1
XMD   GATE H    VSS  VSS  sg13_hv_nmos w=20u l=0.6u ng=2

* start-up capacitor C_H
* hv NMOS, about 0.44 pF above 1 V. While the supply ramps, K lags the
* rail through R_K and the thyristor's buffer reads set below about 0.65 V.
* Without C_H, H rose with the rail and MD pulled GATE down as the clamp
* began to conduct (1.39 mA on a 1e6 V/s ramp at ff, wcs, 105 C, extracted).
* 20 um, because 40 um gained little and loads XIHP, which lifts H when a
* stress sets the thyristor.
XCH   VSS  H    VSS  VSS  sg13_hv_nmos w=20u l=5u ng=2

* current-limited pull-up
* switch MU in series with rhigh R_U (about 14 kohm). With the 33 to 37 pF
* on GATE (clamp and C_G), GATE rises over several hundred ns on release,
* so the rail steps slowly and TRIG stays below the set threshold. A
* resistor, not a long PMOS, because the latched rail can sit below
* |Vtp| + 0.2 V at ss, -40 C. MU is 16 um wide so that even there R_U alone
* sets the slew. Of the lengths tried for R_U (7, 10 and 13 um), 10 um gave
* the shortest release after the hold that keeps TRIG under 0.1 V after the
* release: 0.95 us worst on the schematic, 1.17 us on the extracted clamp,
* so the block budget of 1 us is missed there (design note on stiff-supply
* release, section 5).
XMU   PU   H    VDD  VDD  sg13_hv_pmos w=16u  l=0.5u ng=1
XRU   PU   GATE VSS  rhigh w=1u l=10u
.ends sevrail_driver
