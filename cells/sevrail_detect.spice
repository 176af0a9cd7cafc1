* ==========================================================================
* sevrail_detect.spice : rise-time detector, rhigh and MOS capacitor
* ==========================================================================
.subckt sevrail_detect VDD VSS TRIG

* coupling capacitor C_D
* hv PMOS in inversion (gate on TRIG, channel and well on VDD). hv_cgate.csv
* gives 4.5 fF/um2 at |Vgb| > 1.2 V and 1.7 fF/um2 in depletion. 600 um x 4 um
* is about 10 pF powered, about 8x the kick gate. L = 4 um keeps the channel
* RC near 10 ps.
XCD   VDD  TRIG VDD  VDD  sg13_hv_pmos w=600u l=4u ng=30

* discharge resistor R_D
* rhigh, 1360 ohm/sq: 2 um x 5.1 um is about 3.6 kohm, tau = R_D C_D near 40 ns
XRD   TRIG VSS  VSS  rhigh w=2u l=5.1u

.ends sevrail_detect
