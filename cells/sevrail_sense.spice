* ==========================================================================
* sevrail_sense.spice : remote rail-edge sense, pulls TRIG up
* ==========================================================================
.subckt sevrail_sense VDD VSS TRIG

* detector, C_S and R_S
* hv PMOS in inversion, about 0.44 pF (100 um2). It is 30 times the
* inverter's gate on SD, so SD follows about 0.97 of a fast rail step.
* rhigh 0.5 um wide, four segments of 6.3 um, about 70 kohm: tau near
* 41 ns at tt, 27 C (31 ns at fast, 105 C, 69 ns at slow, -40 C), as the
* trigger's detector. A 1e6 V/s ramp lifts SD by about 40 mV.
XSC   VDD  SD   VDD  VDD  sg13_hv_pmos w=20u l=5u ng=2
XSR   SD   VSS  VSS  rhigh w=0.5u l=6.3u b=3

* inverter, threshold near the NMOS's Vth
* The NMOS has about 450 times the drive of the long PMOS, so SN falls once
* SD passes Vtn by a little, whatever the lifted rail. A local step of
* 0.9 V in 1 ns sets the thyristor at every corner and 0.7 V at none, so a
* 0.5 V step leaves the pull-up off. At 90 times, ss devices with bcs
* passives at -40 C did not set on a far zap with the trigger's pad held
* behind 0.1 ohm.
XSIP  SN   SD   VDD  VDD  sg13_hv_pmos w=0.5u l=5u   ng=1
XSIN  SN   SD   VSS  VSS  sg13_hv_nmos w=8u   l=0.6u ng=1

* TRIG pull-up
* 30 um with the whole local rail as V_SG (about 2.4 V at slow, 1.08 V)
* gives 2.0 to 4.2 mA through three 44 ohm bus segments and 6.6 to 14.5 pC
* in the first 5 ns, against the 7.3 pC that lifts TRIG to the set level.
* A wider device loads SN and sets no sooner at slow, -40 C near the least
* step that fires.
XSPU  TRIG SN   VDD  VDD  sg13_hv_pmos w=30u  l=0.5u ng=3

.ends sevrail_sense
