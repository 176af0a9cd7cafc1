* ==========================================================================
* sevrail_thyristor.spice : timed CMOS thyristor delay element
* ==========================================================================
.subckt sevrail_thyristor VDD VSS TRIG TM HOLD_N

* anode feed
* PMOS switch from VDD to the anode A, gate FG, n-well on W. It conducts
* while the pair is reset or TRIG is high: an empty anode charges at
* power-up, and A follows the rail through a stress, so an unpowered HBM
* leaves the timer charged to the rail's peak. Set with TRIG low, FG sits at
* W >= VDD, so neither the channel nor a junction feeds A, and the hold ends
* by C_T's own charge on a stiff supply too (design note on stiff-supply
* release). 10 um lets A follow a stress edge within a few ns; L = 0.5 um
* is the least length for a V_GS of 3.3 V.
XMR   A    FG   VDD  W    sg13_hv_pmos w=10u l=0.5u ng=1

* well select, W at the higher of VDD and A
* XWV ties W to VDD whenever the feed is on, so the well rides up with the
* rail during a stress; XWA lifts W to A once the rail falls below A by more
* than |Vtp| after a set. Both only charge C_W and wells, so they are small.
* C_W (hv NMOS in inversion, about 1.7 pF, several times the FG and GB
* nodes) holds W in the band |A - VDD| < |Vtp| where neither switch
* conducts; without it, charge sharing onto FG sagged W below VDD and XMR fed
* A again.
XWV   W    FG   VDD  W    sg13_hv_pmos w=2u  l=0.5u ng=1
XWA   W    VDD  A    W    sg13_hv_pmos w=1u  l=0.5u ng=1
XCW   VSS  W    VSS  VSS  sg13_hv_nmos w=80u l=5u ng=4

* feed control, FG = NOR(set, TRIG) referred to W: FG at W while set (G1
* high) and TRIG low, FG at VSS otherwise
* GB reads the state in the W domain for the pull-up. Its PMOS is long and
* weak, so GB reads set down to G1 near Vtn, below the level at which the
* pair stops regenerating. C_GB couples GB up with W at power-up, so that an
* unset pair reads as reset and the feed opens on an empty anode.
XSP   GB   G1   W    W    sg13_hv_pmos w=0.5u l=8u  ng=1
XSN   GB   G1   VSS  VSS  sg13_hv_nmos w=2u   l=0.6u ng=1
XCGB  W    GB   W    W    sg13_hv_pmos w=4u   l=2u   ng=1
* GBV reads the state in the VDD domain for the pull-downs, so that they
* act with full gate drive after a reset even when W sits low.
XSVP  GBV  G1   VDD  VDD  sg13_hv_pmos w=0.5u l=2u   ng=1
XSVN  GBV  G1   VSS  VSS  sg13_hv_nmos w=2u   l=0.6u ng=1
* The series pull-up is 4 um wide so that FG follows W down as the rail
* falls after a set; a weaker one let A drain into the falling rail through
* XMR and cut the hold short.
XFP1  FX   GB   W    W    sg13_hv_pmos w=4u   l=0.5u ng=1
XFP2  FG   TRIG FX   W    sg13_hv_pmos w=4u   l=0.5u ng=1
* XFN2 opens the feed as soon as TRIG rises and XFP2 lets go. XFN1 is long
* and weak, so after a reset FG falls over about a microsecond and the
* switch reopens only once the recharge feed has brought A back to the rail.
XFN1  FG   GBV  VSS  VSS  sg13_hv_nmos w=0.3u l=20u ng=1
XFN2  FG   TRIG VSS  VSS  sg13_hv_nmos w=2u   l=0.6u ng=1

* recharge feed
* After a reset, A climbs back from V_off through this long PMOS alone, at a
* few V/us, so that K follows A through R_K and M2 stays off. A step of A
* through the wide switch set the pair again. RB is low once GBV reads
* reset, and XWR then returns W to VDD, so that a well left above the rail
* by a stress does not starve XMW through its body effect.
XMW   A    RB   VDD  W    sg13_hv_pmos w=2u   l=2u   ng=1
XRBP  RB   GBV  W    W    sg13_hv_pmos w=0.5u l=0.5u ng=1
XRBN  RB   GBV  VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XWR   W    RB   VDD  W    sg13_hv_pmos w=1u   l=0.5u ng=1

* C_FG (hv NMOS, about 0.35 pF) keeps FG low while W rises at power-up, so
* the feed is open from the first volt.
XCFG  VSS  FG   VSS  VSS  sg13_hv_nmos w=40u  l=2u   ng=4

* timing capacitor C_T
* hv NMOS in inversion, 4.3 fF/um2 above 1 V, about 5.2 pF. Its capacitance
* falls near Vtn, which sharpens the end of the hold. 240 um keeps the hold
* after a 1.5 kV HBM above 0.8 us at every corner crossing (hbm, 888 ns
* unpowered at -40 C). At ff devices with wcs passives, where the hold is
* longest, the pair resets 2.78 us after the start of the 1 A pulse and the
* rail releases in 3.90 us, under the 5 us of release_stress (tlp at
* fast_slowpass, -40 C, 1.32 V, 10 ohm). C_T is widened rather than R_P
* because A also drains through R_K and M1, a path R_P does not set.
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
* The output stage drives four slices' hold inverters (6 um of gate) and a
* HOLD_N bus of up to three 1 mm Metal2 segments, about 0.6 pF. 4 um and
* 2 um move that within a few ns at 1.08 V, against the hundreds of ns of
* the hold and the release slew.
XB1P  KB   K    VDD  VDD  sg13_hv_pmos w=1u   l=0.5u ng=1
XB1N  KB   K    VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XB2P  HOLD_N KB VDD  VDD  sg13_hv_pmos w=4u   l=0.5u ng=1
XB2N  HOLD_N KB VSS  VSS  sg13_hv_nmos w=2u   l=0.6u ng=1

* start-up capacitor C_HN
* hv PMOS, gate on HOLD_N, up to about 0.18 pF to VDD. At power-up the
* empty anode holds K low, the buffer reads set and KB rides between the
* rails, so neither output device drives HOLD_N. A HOLD_N bus's capacitance
* to VSS then held it low, every slice pulled its gate down and the network
* drew 15.5 mA on a 1e6 V/s ramp (slow, -40 C). C_HN couples HOLD_N up
* with the rail instead, at most 0.28 mA (fast, 105 C, 1.08 V). One 20 um
* finger, 2 um long, is what the VDD shelf has room for (design note on
* the network, section 5). Once powered, XB2P holds HOLD_N at VDD.
XCHN  VDD  HOLD_N VDD VDD sg13_hv_pmos w=20u  l=2u   ng=1

* test input
* TM forces TRIG, so a test exercises the kick and the set device as a
* stress does. MT holds TRIG within about 0.1 V of a rail that sags to
* 0.85 V behind 10 ohm, even against bcs R_D at 105 C, so that a test pulse
* sets the thyristor at 1.08 V at every corner and crossing. XTPD is the
* weak TM pull-down.
XTPD  TM   VDD  VSS  VSS  sg13_hv_nmos w=0.3u l=10u ng=1
XTIP  TMN  TM   VDD  VDD  sg13_hv_pmos w=1u   l=0.5u ng=1
XTIN  TMN  TM   VSS  VSS  sg13_hv_nmos w=0.5u l=0.6u ng=1
XMT   TRIG TMN  VDD  VDD  sg13_hv_pmos w=300u l=0.5u ng=15

.ends sevrail_thyristor
