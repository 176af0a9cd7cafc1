* ==========================================================================
* sevrail_driver.spice : one slice's clamp gate driver
* ==========================================================================
.subckt sevrail_driver VDD VSS HOLD_N TRIG GATE

* Every device is a quarter of the one-clamp driver, scaled with its slice's
* 3 mm, so four slices load TRIG and HOLD_N as one driver did and each GATE
* keeps the same release slew.

* kick
* 200 um at L = 0.6 um, 438 uA/um at 2.9 V (hv_idsat.csv, tt, -40 C). Sized
* with the drawn clamp, whose finger devices let GATE follow VDD closely on
* a powered HBM edge (design note on the extracted turn-on).
* 20 fingers of 10 um: the kick fills half the height of the driver band,
* and the hold path, C_H and R_U sit above it.
XMK   GATE TRIG VSS  VSS  sg13_hv_nmos w=200u l=0.6u ng=20

* gate coupling capacitor C_G
* hv NMOS in inversion, 4.4 fF/um2 above 1 V, about 4.4 pF. It holds GATE
* back by about half of a fast rail edge before the kick conducts.
XCG   VSS  GATE VSS  VSS  sg13_hv_nmos w=200u l=5u ng=10

* hold path, HOLD_N low pulls GATE low
* The inverter is a quarter too, so C_H keeps its ratio to XIHP.
XIHP  H    HOLD_N VDD VDD sg13_hv_pmos w=1u  l=0.5u ng=1
XIHN  H    HOLD_N VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMD   GATE H    VSS  VSS  sg13_hv_nmos w=5u  l=0.6u ng=1

* start-up capacitor C_H
* hv NMOS, about 0.11 pF above 1 V. While the supply ramps, K lags the
* rail through R_K and the thyristor's buffer reads set below about 0.65 V.
* Without C_H, H rose with the rail and MD pulled GATE down as the clamp
* began to conduct (1.39 mA on a 1e6 V/s ramp at ff, wcs, 105 C, extracted).
* 5 um, a quarter of the one-clamp 20 um. Twice that gained little on the
* one clamp and loads XIHP, which lifts H when a stress sets the thyristor.
XCH   VSS  H    VSS  VSS  sg13_hv_nmos w=5u  l=5u ng=1

* current-limited pull-up
* switch MU in series with rhigh R_U (about 55 kohm). With the 8 to 9 pF
* on each slice's GATE (clamp and C_G), GATE rises over several hundred ns
* on release, so the rail steps slowly and TRIG stays below the set threshold. A
* resistor, not a long PMOS, because the latched rail can sit below
* |Vtp| + 0.2 V at ss, -40 C. MU is 4 um wide so that even there R_U alone
* sets the slew. Of the lengths tried for the one-clamp R_U (7, 10 and
* 13 um), 10 um gave the shortest release after the hold that keeps TRIG under 0.1 V after the
* release: 0.95 us worst on the schematic, 1.17 us on the extracted clamp,
* so the block budget of 1 us is missed there (design note on stiff-supply
* release, section 5). A slice's R_U is four times that length, 40 um.
* It is folded into six segments of 5.65 um (b = 5), which the kit's model
* counts as 39.99 um with its bends, so that it fits above the kick.
XMU   PU   H    VDD  VDD  sg13_hv_pmos w=4u   l=0.5u ng=1
XRU   PU   GATE VSS  rhigh w=1u l=5.65u b=5
.ends sevrail_driver
