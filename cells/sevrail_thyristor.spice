* ==========================================================================
* sevrail_thyristor.spice : timed CMOS thyristor delay element
* ==========================================================================
.subckt sevrail_thyristor VDD VSS TRIG TM HOLD_N

* anode rectifier
* PMOS switch from VDD to the anode A, gated by the state node G1 with its
* n-well on A. Reset (G1 low) it ties A to VDD with no drop, so A follows any
* supply dip and recovers with it. Set (G1 near A) it is off, and its VDD-side
* junction into the A well still charges A during a stress.
XMR   A    G1   VDD  A    sg13_hv_pmos w=10u l=0.5u ng=1

* timing capacitor C_T
* hv NMOS in inversion, 4.3 fF/um2 above 1 V, about 5.2 pF. Its capacitance
* falls near Vtn, which sharpens the end of the hold. 240 um keeps the hold
* after a 1.5 kV HBM above 0.8 us at ss devices with bcs passives (hbm at
* slow_fastpass, 814 ns unpowered) and the hold after the 1 A pulse under
* 2.5 us (tlp at fast_slowpass, 105 C, 2.08 us). C_T is widened rather than
* R_P because A also drains through R_K and M1, a path R_P does not set.
XCT   VSS  A    VSS  VSS  sg13_hv_nmos w=240u l=5u ng=12

* SCR pair
* M2 stays in triode while set, so G1 follows A and R_P drains C_T with the
* time constant R_P C_T. M1 must sink the R_K current down to A near Vtn.
XM2   G1   K    A    A    sg13_hv_pmos w=10u l=0.5u ng=1
XM1   K    G1   VSS  VSS  sg13_hv_nmos w=2u  l=0.6u ng=1

* holding resistor R_P and pull-up R_K
* rhigh 0.5 um wide, folded: R_P about 300 kohm (5 segments of 20 um),
* R_K about 1 Mohm (10 segments of 34 um)
XRP   G1   VSS  VSS  rhigh w=0.5u l=20u b=4
XRK   A    K    VSS  rhigh w=0.5u l=34u b=9

* set device
* A slow TRIG ramp sets the thyristor at 0.58 V at ff, 105 C (above the
* 0.5 V floor that keeps a release from setting it again) and at 0.74 V at
* ss, -40 C, so that a test pulse still sets it on a rail that sags to
* 0.8 V behind 10 ohm.
XMS   K    TRIG VSS  VSS  sg13_hv_nmos w=1u l=1u ng=1

* buffer to HOLD_N at the rail level
XB1P  KB   K    VDD  VDD  sg13_hv_pmos w=1u   l=0.5u ng=1
XB1N  KB   K    VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XB2P  HOLD_N KB VDD  VDD  sg13_hv_pmos w=2u   l=0.5u ng=1
XB2N  HOLD_N KB VSS  VSS  sg13_hv_nmos w=1u   l=0.6u ng=1

* test input
* TM forces TRIG, so a test exercises the kick and the set device as a
* stress does. MT holds TRIG within about 0.1 V of a rail that sags to
* 0.85 V behind 10 ohm, even against bcs R_D at 105 C, so that a test pulse
* sets the thyristor at 1.08 V at every corner and crossing. XTPD is the
* weak TM pull-down.
XTPD  TM   VDD  VSS  VSS  sg13_hv_nmos w=0.3u l=10u ng=1
XTIP  TMN  TM   VDD  VDD  sg13_hv_pmos w=1u   l=0.5u ng=1
XTIN  TMN  TM   VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XMT   TRIG TMN  VDD  VDD  sg13_hv_pmos w=300u l=0.5u ng=12

.ends sevrail_thyristor
