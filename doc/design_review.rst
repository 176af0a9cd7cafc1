.. ==========================================================================
.. design_review.rst : design review findings and their coverage
.. ==========================================================================

sevrail design review
=====================

1. Findings on the plan
-----------------------

The plan was read against the specification before any circuit was drawn,
and each fault below was shown with a worked case. The table gives the
failing case, its severity, the fix taken, and the run that covers it. A
run marked *not covered* is still open. Every figure quoted in this table
comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - Powered HBM at slow, -40 C, 1.32 V. The rail climbs 2 V in about
       0.4 ns into the clamp's own capacitance while the gate waits for the
       thyristor and driver chain.
     - fatal
     - Kick NMOS on GATE driven straight from TRIG (400 um at 0.6 um), no
       added rail or gate-coupling capacitance. The combinations tried are
       in the design note on the powered HBM turn-on.
     - hbm at slow, vdd 1.32, -40 C prints ``v_at_gate_v`` (rail when GATE
       passes the clamp's threshold) and ``vpeak_v``, row hbm_peak.
   * - R2
     - CDM at slow, -40 C. A tapered chain to a 31 pF gate takes 0.6 to
       1 ns.
     - serious
     - The kick takes the CDM path. C_D is about 8 times the kick gate.
     - Block bench driver_kick at slow; cdm at vdd 0, 1.08 and 1.32 V, row
       cdm_on.
   * - R3
     - Release at fast, 105 C. A fast release steps TRIG past the set
       threshold and the thyristor sets again.
     - serious
     - GATE is pulled up through a switch and rhigh (about 600 ns with the
       gate load). The set device is long and narrow.
     - tlp and testmode at every corner print ``trig_after_v`` and
       ``gate_falls``, held by the own rows release_trig_stress,
       release_trig_test, gate_falls_stress and gate_falls_test.
   * - R4
     - HBM hold at fast, -40 C. The anode current follows V_T/R, so the
       hold follows a log law and comes out shorter than a linear budget.
     - serious
     - Sized from simulation, not from the formula.
     - Block bench thyristor_hold at fast and slow; hbm at fast, -40 C,
       vdd 0, row hbm_hold.
   * - R5
     - Release at slow, 105 C. A wide hold spread leaves no room inside
       5 us.
     - serious
     - No anode clip in this cut. The spread is measured instead.
     - tlp at every corner, row release_stress; thyristor_hold prints the
       hold against V_T0.
   * - R6
     - Release rows. The idle TLP line across the rail draws current for
       ever.
     - fatal as written
     - The pulse and the supply are one-way sources, so nothing loads the
       rail outside the stress.
     - tlp prints ``vrail_pre_v`` and ``vrail_end_v``. A scratch copy
       with the clamp gate tied to VDD read ``t_release_us`` = 0 at tt (run
       once, not kept in CI). The unit test ``test_never_above_threshold``
       holds the measurement to that answer.
   * - R7
     - Release rows. The rising crossing of 10 uA passes a clamp that never
       lets go.
     - serious
     - Last falling crossing, 15 us runs, whole run length unless the
       current stays below 10 uA over the last 2 us.
     - Planted fault with the anode feed's gate on VSS fails
       release_stress.
       The release measurement is unit-tested on known waveforms in
       tests/test_bench_measures.py.
   * - R8
     - HBM hold at slow, -40 C, vdd 0. A hold read on GATE misleads once
       the rail collapses.
     - serious
     - Hold ends at the first of thyristor reset (G1 below 0.25 V) and gate
       margin below the clamp's threshold. Gate margin at 600 ns printed.
     - Planted fault with C_T at a quarter fails hbm_hold. The hold
       measurement is unit-tested on known waveforms.
   * - R9
     - CI time with one extracted device a finger.
     - serious
     - 600 fingers of 20 um. The schematic run time is recorded.
     - ``signoff run`` took 54 s of wall time on 8 cores with the faults,
       and one schematic HBM run about 3 s. The extracted run is *not
       covered* (no layout yet).
   * - R10
     - TLP source too weak for 1 A into 3.3 V.
     - minor
     - 53.3 V behind 50 ohm through a one-way source with no drop.
     - tlp prints ``i_pulse_a``.
   * - R11
     - Clamp too narrow at ss, 105 C.
     - serious if 8 mm is chosen
     - 12 mm (600 fingers of 20 um) at 0.5 um.
     - Block bench clamp_iv at slow, 105 C.
   * - R12
     - Leakage read too early, while the anode still recharges.
     - minor
     - 1 ms settle after a 1e4 V/s ramp. The anode feed is a switch that
       is fully on at reset, so there is no diode tail.
     - leak at tt. The 100 us settle comparison is *not covered*.
   * - R13
     - Detector time constant spread wider than its window.
     - minor
     - Window of 24 to 61 ns.
     - Block bench detect_tau at bcs, 105 C and wcs, -40 C.

2. Cases from the second review
-------------------------------

A second reading of the plan gave five more cases. Each is listed with what
was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Fix
     - Covering run
   * - S1
     - An extraction with capacitance only hides the rail, via and gate-bus
       resistance from the extracted HBM and CDM rows.
     - Not built yet. The layout must be simulated with resistance
       extracted, or with rail, via and gate-bus resistances computed from
       the drawn geometry.
     - *not covered*, listed in the pending list under ``layout``.
   * - S2
     - The HBM hold, read on the thyristor alone, passes a clamp whose gate
       has let go.
     - The hold ends at the first of gate margin below the clamp's
       threshold and thyristor reset.
     - hbm, rows hbm_hold and hold_mismatch.
   * - S3
     - A slow supply dip sets the thyristor with TRIG quiet, because the
       anode stays charged while HOLD_N follows VDD.
     - The anode feed is a switch that is on while the pair is reset, so
       a reset anode follows the rail down. The pull-up of M2's gate returns to the
       anode and HOLD_N is a buffer at the rail level.
     - dip, own row dip_quiet (vdd to 0.4 V and back at 1e6 V/s).
   * - S4
     - A dead test pin meets the test-mode release row.
     - testmode prints the whole run length as the release unless the
       supply current before TM falls exceeds 5 mA.
     - testmode, row release_test.
   * - S5
     - TM sets the thyristor directly, so a production test cannot find an
       open kick or set device.
     - TM pulls TRIG towards VDD through a 300 um PMOS, so both the kick
       and the set device act. Its drain load is part of every detector
       run. The first cut (60 um, and a set device of 0.5 um by 4 um) did
       not set the thyristor on a 1.08 V rail behind 10 ohm (design note
       on the test pulse).
     - Own row test_sets_thyristor (thyristor state during a test pulse at
       1.08, 1.2 and 1.32 V); planted fault set_device_open fails it.

3. Cases from the review of the first circuit
---------------------------------------------

The first circuit and the revised layout plan were read against the
specification. The table gives each case with its fix and the run that
covers it. Figures marked *rc* come from the drawn clamp extracted with
wiring resistance, the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - #
     - Case
     - Severity
     - Fix
     - Covering run
   * - L1
     - The plan's 31 to 35 pF clamp gate is the inversion value (15 to
       19 pF over the swing), and a kick bench with TRIG behind 50 ohm
       measures the source, not the detector.
     - plan error
     - The kick's share is judged by the whole-clamp cdm bench.
     - cdm at slow, -40 C, vdd 0, 1.08 and 1.32 V, *rc*, row cdm_on.
   * - L2
     - The hold budget assumed an anode clip that was not built, and the
       hold under the 1.5 kV HBM fell to 807 ns at fast and 706 ns at ss
       devices with bcs passives.
     - serious
     - C_T widened by 20 % (240 um), which raises R_P C_T by the same share.
       A longer R_P gained only 12 to 16 %, because the anode also drains
       through R_K and M1.
     - hbm and tlp at every corner, row hbm_hold; hbm at the crossings
       (design note on the corner crossings).
   * - L3
     - The negative HBM reads 4.4 to 6.0 V on the schematic, whose single
       clamp instance has one junction current limit (IMAX).
     - serious for the figure
     - To be measured on the extracted netlist, a device a finger, outside
       CI.
     - *not covered*: ``make sweeps`` was stopped before its hbm_neg part
       ran. Listed in the pending list under ``negative_hbm``.
   * - L4
     - TRIG swings 1.8 V below VSS at the end of a fast stress, and an N+
       diffusion on TRIG would inject into the substrate.
     - minor
     - TRIG is drawn on poly and p+ only.
     - The extracted netlist was read: TRIG reaches the gates of the kick,
       C_D and the set device, the rhigh R_D and the p+ drain of the test
       pull-up MT, and no N+ diffusion.
   * - L5
     - On a powered rail the CDM step lifts the rail well above 3.3 V before
       the clamp conducts. No row bounds it.
     - minor
     - The cdm bench prints the rail's peak (``vpeak_v``).
     - cdm at slow, *rc*.
   * - L6
     - After a powered HBM the one-way supply leaves the rail above vdd,
       because nothing sinks the generator's last charge.
     - minor, bench property
     - Stated where the hbm bench is described in the README.
     - none needed
   * - L7
     - A circuit fault that patches a cell does not reach an extracted
       netlist drawn from a fixed GDS.
     - serious
     - The layout script reads every w, l, ng and b from the cell
       netlists, and every circuit fault rebuilds the layout.
     - The four circuit faults, each with ``build = "make layout"``,
       caught on the extracted netlist.
   * - L8
     - Resistors in the project's own extracted netlist cannot match the
       schematic, and with capacitance only GATE is one node.
     - serious
     - signoff's ``parasitics = "rc"`` on sevrail, GATE labelled at the
       clamp finger farthest from the kick.
     - Every whole-clamp row on the *rc* netlist; design note on the
       layout with the computed gate lag.
   * - L9
     - The hbm_peak margin is a turn-on margin, spent by gate lag.
     - serious
     - Gate lag to the farthest finger kept far under 40 ps.
     - hbm prints ``gate_margin_peak_v``, the far finger's margin at the
       peak.
   * - L10
     - About 210 extracted runs at 119 s each would take 209 minutes on
       2 cores.
     - serious
     - The decks' step caps were raised from 0.1 to 5 ns to 10 to 20 ns,
       with the figures unchanged. Resistance is extracted only where a
       row's figure lives in it, so a run takes 9 to 34 s on average with
       capacitance only and 23 to 67 s with resistance. The negative HBM
       runs outside CI.
     - Recorded run times (design note on the extracted run time).
   * - L11
     - LVS refuses the cells' estimated wire-load capacitors.
     - serious
     - The cells lose them. The block benches carry the loads of GATE,
       TRIG and HOLD_N read from the extracted layout.
     - lvs match.

4. Cases found on the drawn clamp
---------------------------------

Four more cases came from the extracted runs. The design notes on
the extracted turn-on and on the run time give their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Case
     - Severity
     - Fix
     - Covering run
   * - D1
     - Extracted as 600 one-finger devices, the clamp couples 93 % of its
       gate capacitance to VDD, against 74 % for the schematic's single
       instance, so its gate follows a powered HBM edge. hbm_peak read
       3.64 V at slow, 105 C, 1.32 V.
     - fatal
     - C_G of about 17.6 pF from GATE to VSS, the kick widened to 800 um,
       R_U halved.
     - hbm at every corner, *rc*, row hbm_peak in both configurations.
   * - D2
     - The wiring of TRIG and GATE cost 0.21 V and 0.18 V of hbm_peak in
       the first drawn clamp.
     - serious
     - Gate bars strapped on Metal2 and Metal3, Metal4 risers, a 2 um TRIG
       trunk, gate spine to TopMetal1, detector next to the driver.
     - hbm at slow, 105 C, 1.32 V, *rc*.
   * - D3
     - The cdm deck capped its step at 100 ps over a 5 us run and took
       about 8 minutes a run on the extracted clamp.
     - serious for CI
     - Step cap of 10 ns; the step's breakpoints still force fine steps at
       the edge, and t_on_ps did not move.
     - cdm at slow, *rc*, with its run time recorded.
   * - D4
     - With C_G, a 1e6 V/s power-up ramp at ff devices with wcs passives,
       105 C, drew 1.39 mA. While the supply is low, K lags the rail
       through R_K, so the thyristor's buffer reads set, H rises with the
       rail and MD pulls GATE down as the clamp starts to conduct.
     - serious at a crossing
     - Start-up capacitor C_H, 20 um by 5 um, from H to VSS in the driver
       (third of three recorded attempts, design note on the power-up ramp
       at ff devices with wcs passives). 0.283 mA at that crossing.
     - ramp in ``make crossings``, and ramp_quiet at every corner.

5. Findings on the model and the views
--------------------------------------

The cases below were found while the model, its bench and the views were
built. Figures marked *c* are from the drawn clamp extracted with
capacitance only, the others from the model or the schematic blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Case
     - Severity
     - Fix
     - Covering run
   * - M1
     - The rail's capacitance and the gate's coupling to the rail decide
       the powered HBM peak, and the schematic's single clamp instance
       couples its gate differently from the drawn fingers (case D1).
     - serious for the model
     - C_R, k and a are read from a small-signal run of the whole drawn
       clamp at 100 MHz. The peak then agrees within a few percent at every
       corner.
     - model bench, row model_vpeak, at every corner.
   * - M2
     - The small-signal operating point of the whole clamp is bistable.
       At slow and 2.5 V it settled with the thyristor set and gave a rail
       capacitance of -510 pF, which stopped the model bench.
     - serious for CI
     - A nodeset starts the operating point in the reset state, and the
       bench fails on any bias whose G1 reads above 0.1 V.
     - model bench at every corner; the rail reader's test on a set-state
       line.
   * - M3
     - A fixed-step Runge-Kutta integration of the rail goes unstable
       once the step exceeds the rail's time constant with the clamp on.
       With a 1 pF rail on a 1 ohm clamp it read the peak 13 % high.
     - serious for the model
     - Substeps keep each step under C_R over the clamp's conductance.
     - the model's test of a 1 ohm clamp against the network's exact
       current peak.
   * - M4
     - The kick's gate drawn to VSS leaves the clamp to its coupling and
       the thyristor's hold path; the transistors' HBM peak rises to
       3.1 to 4.0 V and the model's to 2.9 to 4.2 V.
     - fatal
     - Planted as tests/faults/kick_gate_grounded.patch, caught by the own
       row model_hbm_peak.
     - the fault in signoff/sevrail.toml.
   * - M5
     - After a 250 V discharge on an unpowered rail the clamp lets go after
       35 ns (fast, -40 C), because the anode charges only to the low
       rail. The rail peaks at 1.61 V at most and the rest of the
       discharge passes without a second peak.
     - minor
     - None. The datasheet gives the hold against HBM level.
     - hbm at 250, 500 and 1500 V, outside CI (datasheet, section 5.1).
   * - M6
     - The model's trigger threshold (1.6e7 to 2.7e7 V/s) lies 1.6 to about
       9 times above the transistors', which set the thyristor from 1e7 V/s
       everywhere and from 3e6 V/s at 105 C (*c*). The margin above
       1e6 V/s is a factor of 3 at 105 C.
     - serious for the model's map
     - Found: below 5e7 V/s a ramp fires the clamp through the gate's lag
       behind the rail and through the hold path, never by setting the
       thyristor. The model now carries the gate lag (case T7).
     - ``make sweeps`` and ``make model-map`` (design notes on the model
       and on the sweeps).
   * - V1
     - The LEF abstract's obstructions are the drawn metal shapes, so a
       router may pass wires between the clamp's shapes on every layer.
     - minor
     - The abstract obstructs the whole macro on every metal layer that
       the layout draws (datasheet, section 10).
     - lef check of signoff/sevrail_layout.toml.

6. Review of the drawn clamp, the model and the datasheet
---------------------------------------------------------

The landed clamp was run against cases that its rows did not take, and the
hold and release plan was read once more by hand calculation. T1, T7 and T8
were measured, T2 to T6 were estimates. The fixes below are in the
thyristor and the driver as they now stand. The design note on stiff-supply
release gives the runs and the failures met on the way. Figures marked *c*
are from the drawn clamp extracted with capacitance only, the others from
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Case
     - Severity
     - Fix
     - Covering run
   * - T1
     - Latch-on on a stiff supply. After a test pulse or the powered 1 A
       pulse, with the supply behind 0.5 to 3 ohm, the clamp never let go
       and sank 70 to 216 mA (216 mA at fast, 105 C, 1.32 V, 0.1 ohm,
       *c*). The anode switch, gated by G1 with its n-well on A, fed A
       through its channel and source junction once A had fallen below
       the rail.
     - fatal
     - Anode feed XMR with its own gate FG and well W. FG is the NOR of
       the set state and TRIG, so nothing fed from VDD reaches A while the
       pair is set and TRIG is low. A long recharge feed XMW brings A back
       after the reset without setting the pair again.
     - Rows release_stiff_test, release_stiff_stress, release_stiff_hbm
       and test_long_pulse (0.1 ohm), release_stress and release_test
       (10 ohm), every corner, *c*. testmode, tlp and hbm behind 1 ohm,
       schematic, recorded in the design note. The planted fault
       anode_switch_landed.patch fails release_stiff_test.
   * - T2
     - A feed gated by the set state alone never charges an empty anode at
       power-up, and the clamp sinks from power-up on.
     - fatal
     - The feed conducts while the pair is reset or TRIG is high. C_GB
       makes an unset pair read as reset while W rises, and C_FG holds FG
       low.
     - Rows ramp_quiet and ramp_mismatch (1e5 and 1e6 V/s), leak_typ, and
       cycle_while_set (a supply cycle during a test pulse), *c*.
   * - T3
     - An anode isolated at the set holds under 0.4 us after an unpowered
       1.5 kV HBM, because the pair sets with the rail near 0.6 to 0.9 V.
     - fatal
     - The feed stays on while TRIG is high, so A follows the stress to
       its peak. R_P·C_T is sized from that peak.
     - Rows hbm_hold and hold_mismatch at every corner, *c*, and hbm in
       ``make crossings``.
   * - T4
     - A pair powered from the rail drops out when the HBM tail lets the
       rail fall, and at slow, -40 C, 1.08 V behind 10 ohm the latched
       rail lies below V_off.
     - serious
     - The pair stays powered from its own anode. XWA lifts the well W to
       A once the rail falls below A.
     - Row hbm_hold (unpowered) and rows release_stress and
       release_stiff_stress at slow, -40 C, 1.08 V, *c*.
   * - T5
     - One n-well for the block would put the thyristor's PMOS bodies
       (VDD, A and W) on one potential, and the sources on VDD would feed
       A through the well.
     - serious
     - The thyristor is drawn with its wells apart, one for each body
       potential: its PMOS on VDD share the VDD shelf's n-well, those on W
       and M2 on A have an n-well each on the logic shelf.
     - LVS in ``signoff run signoff/sevrail_layout.toml``, and the
       stiff-supply rows on the extracted netlist.
   * - T6
     - On the latched rail at slow, -40 C, 1.08 V the pull-up switch MU
       had barely |V_tp|, so GATE rose slowly and the release after the
       hold could take 1.5 to 2.5 us.
     - serious
     - MU widened from 4 to 16 um, so that R_U alone sets the slew. R_U
       lengthened from 7 to 10 um to keep TRIG below 0.1 V after the
       release at fast, -40 C.
     - Rows release_stress, release_test and their TRIG rows at every
       corner, *c*. The release after the hold is 1.05 to 1.17 us on the
       extracted clamp, so the block budget of 1 us is missed by 0.17 us
       (design note on stiff-supply release).
   * - T7
     - The model's trigger threshold lies 1.6 to 9 times above the
       transistors', and its on-time differs by -17 to +35 %.
     - serious for the model
     - On-time: the driver's tables reach below VSS, where MD holds the
       gate after a discharge, and the hold is fitted from the anode once
       the feed has closed and starts in the model where TRIG falls
       through the feed's own level V_F. Trigger: the thyristor does not
       set on ramps up to 5e7 V/s, and the model's threshold is the lower
       of the rates of the gate's lag law, fitted on the drawn clamp, and
       of the detector's law. The hold path that fires the clamp from 1e7 to
       2e7 V/s is not modelled (model note, sections 3 and 6).
     - Own row model_on_time at every corner, unpowered and powered.
       ``make sweeps`` and ``make model-map`` for the map, whose
       agreement stands in the pending row model_trigger.
   * - T8
     - The drawn clamp is about five times its array in area. The small
       blocks leave most of their width empty.
     - serious for a product
     - The clamp is redrawn compact: three rows of 200 fingers with the
       rails in stripes over them, the capacitors and the kick in one band
       under the tracks, and the other devices on two shelves in shared
       rings, one for each body potential. It measures 199.5 by 165.5 um,
       33,013 um2, aspect ratio 1.21.
     - Rows area, width and height of ``signoff run
       signoff/sevrail_layout.toml`` (sevrail.area_um2), with every other
       row of both configurations on the extracted netlist.

7. Review of the split into a trigger and slices
------------------------------------------------

The plan to draw the clamp as one trigger cell and four slice cells, and to
spread the slices along a core ring, was read before the cells were drawn.
The figures in the Case column are estimates made in that reading from the
one-clamp figures, except where a run is named. In the Covering run column,
areas are of the drawn cells, figures marked *rc* come from the drawn
trigger and slices extracted with wiring resistance, and the others from
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Case
     - Severity
     - Fix
     - Covering run
   * - N1
     - The compact macro as a trigger and four slices against the area row
       of 35,000 um2. A slice that stands alone needs its own rings, well
       edge, ties and driver band, and the trigger its own outline, about
       37,000 to 40,000 um2 in all.
     - serious
     - Each cell got an area budget from a floor plan drawn before the
       devices: the slice at most 5,000 um2 with its rings, the trigger at
       most 14,000 um2. The slice's driver PMOS sit in the array's n-well
       and its NMOS inside the array's p+ ring. The rings lie on the cell
       outline, so mirrored neighbours share one ring and one VSS stripe.
       The area row stays.
     - Area rows of ``signoff run signoff/sevrail_slice.toml`` (77.16 by
       63.92 um, 4,932 um2) and ``signoff run
       signoff/sevrail_trigger.toml`` (174.92 by 70.08 um, 12,258 um2),
       both verdict PASS, and sevrail.area_um2 of ``signoff run
       signoff/sevrail_layout.toml --only drc,lvs,pex,lef`` (174.92 by
       198.52 um, 34,725 um2), judged by its rows area, width and height
       (layout note, section 1).
   * - N2
     - Block benches and the model on one slice. clamp_iv would force 1 A
       into a 3 mm clamp that carries about 0.5 A at 3.3 V, and the model's
       clamp would then peak near 4.5 V. C_G, the kick and the TRIG and
       HOLD_N loads would read a quarter. A deck that reads one of four
       gates passes with another slice late, and two planted faults patch
       lines that no longer exist.
     - fatal as written
     - The block benches instantiate what the top level does, or load a
       block with four slices. The model counts the slices in the top
       netlist and scales the clamp's current, the kick and C_G by that
       count. Every deck that read the clamp gate reads the least of the
       four margins (latest turn-on, least margin at 600 ns), and
       ``release.inc`` counts each slice's falls. The planted faults are
       rebased on the slice (design note on the trigger and slice cells,
       section 2).
     - Model bench at every corner in ``signoff run
       signoff/sevrail.toml`` (rows model_vpeak, model_hbm_peak,
       model_on_time). hbm, cdm, tlp, testmode and ramp_tm through
       ``gates.inc``, rows gate_falls_stress and gate_falls_test through
       ``release.inc``, and the unit tests of the bench measures, which
       feed both includes a late and a double-falling slice.
       kick_gate_grounded.patch (every slice's kick gate on VSS) fails
       model_hbm_peak, the model's peak at 4.11 V at tt and 4.21 V at slow
       (fault check of ``.ci/run``). clamp_finger_off_bus.patch fails LVS on the
       macro with four floating gates (``signoff run
       signoff/sevrail_layout.toml --only lvs`` on a patched copy, layout
       note, section 1).
   * - N3
     - Network rows blind to the far slice. On the HBM edge the near
       slices clamp the far pad within tens of mV, an unkicked far gate
       still follows part of the step through C_G, and HOLD_N pulls it
       down by the current peak. A cut far kick or HOLD_N tap moves the
       far pad's peak by less than its margin, and a cell patch removes
       every slice's kick at once.
     - serious
     - The network rows read the far slice's own gate against its own
       rails. network_kick_gate reads it 5 ns after the HBM step, at most
       0.6 V, a time and bound chosen from the far gate's waveforms so that
       a gate left to C_G misses it. network_hold_margin reads the margin
       less V_tp at 600 ns, at least 0 V. Two planted faults patch the
       network bench alone: the far slice's TRIG input tied to its VSS,
       and its HOLD_N input tied to its VDD.
     - ``signoff sim signoff/sevrail_network.toml network_kick
       network_hold network_cdm network_hbm --samples 0 -j 3``, as is and
       with ``--schematic``: network_kick_gate at most 0.474 V *rc* and
       0.372 V, network_hold_margin at least 0.151 V *rc* and 0.150 V.
       network_trig_far_grounded.patch fails network_kick_gate at 12 of 12
       points (at least 0.985 V *rc*), and network_hold_far_high.patch
       fails network_hold_margin at 18 of 18 points *rc* and 17 of 18 on
       the schematic. With the far HOLD_N input high the far pad moves by
       less than 1 mV *rc* (design note on the network of slices, sections
       2 and 3).
   * - N4
     - Far-zap peak on the wrong netlist and a cold ring. The far slice
       carries about a third of the discharge at the current peak, where
       wiring resistance sets the figure (on the one-clamp drawing the
       rows function and function_rc read 2.65 V without and 2.77 V with
       resistance at 1 A). A fixed 0.25 ohm a segment ignores metal's 1.28
       times at 105 C, so a bisected largest R_seg comes out about 0.15
       ohm high.
     - serious
     - network_hbm_peak runs on the trigger and slices extracted with
       wiring resistance. R_seg is stated at 27 C, and the bench scales
       every ring and bus resistance with metal's temperature coefficient
       (1.28 times at 105 C, 0.76 times at -40 C). The bisection includes
       slow, 105 C.
     - network_hbm_peak in the ``signoff sim`` run of N3: at most 3.098 V
       *rc* and 2.957 V, both at slow, 1.32 V, 105 C. The bisection of
       ``make network`` gives the largest R_seg at 27 C as 0.377 ohm *rc*
       at slow, 105 C, 1.32 V (0.540 ohm on the schematic), 0.911 ohm *rc*
       at tt, 27 C, 1.2 V and 0.970 ohm *rc* at slow, -40 C, 1.32 V. The
       binding limit lies 1.5 times above the 0.25 ohm at which the ring
       is rated (design note on the network of slices, section 4.5).
   * - N5
     - Eight slices on one trigger. C_D is about 10.4 pF in inversion but
       about 4 pF early in an unpowered edge, only about four times the
       800 um of kick gate of four slices. Eight slices' kicks and bus
       would lower TRIG by 13 to 21 %, and the eighth kick would see TRIG
       about 0.7 ns late through seven bus segments.
     - serious for the datasheet
     - One trigger is rated for the four slices it is sized for. Eight
       slices are a recorded run that prints TRIG at the far kick against
       that slice's VSS, and the datasheet's slice count comes from runs.
     - Eight-slice record of ``make network``, *rc*. TRIG at the far kick
       reads at least 1.036 V against 1.141 V with four slices, and passes
       0.5 V up to 333 ps after TRIG at the trigger, against 89 ps. The far
       gate 5 ns into the stress stands above 0.6 V at five of 18
       conditions (at most 0.770 V, fast, 1.32 V, -40 C), the far pad
       reaches 3.295 V at slow, 1.32 V, 105 C (3.306 V on the schematic),
       and the unpowered hold falls to 645 ns. The datasheet rates one
       trigger for four slices (datasheet, section 12).
   * - N6
     - Found on the drawn cells, not in the plan: a power-up ramp on the
       network. At power-up the empty anode makes the thyristor's buffer
       read set and HOLD_N is driven by neither output transistor. The
       HOLD_N bus's capacitance (three 1 mm segments, 0.106 pF each) holds
       it low until the rail reaches about 1.0 V, and every slice's hold
       path pulls its gate down: 15.5 mA at slow, -40 C, 1.32 V, 1e6 V/s,
       *rc*. The compact macro with its drawn wiring meets the same ramp
       (0.106 mA, *rc*).
     - serious
     - Fixed. Three attempts (HOLD_N pull-up at 16 and 32 um, the buffer
       driven from G1's reading) were not adopted. A start-up capacitor
       C_HN from HOLD_N to VDD in the trigger (hv PMOS, 20 by 2 um)
       couples HOLD_N up with the rail (design note on the network,
       section 5).
     - Own row network_ramp_quiet of ``signoff run
       signoff/sevrail_network.toml`` (1e5 and 1e6 V/s, 1.08 and 1.32 V,
       -40 and 105 C, every corner, *rc*): at most 0.277 mA at fast, 105
       C, 1.08 V, 1e6 V/s.

8. Review of the network on a decoupled supply
----------------------------------------------

D1 was found on the landed schematic cells with the network's own topology
and a supply at the trigger's pad that sinks as well as sources. The plan
of the sense cell was then read against the specification, the landed
cells and the device tables by hand calculation, and S1 to S4 are the
estimates of that reading, except where a run is named. In the Covering
run column, figures marked *rc* come from the trigger, slices and sense
cells extracted with wiring resistance.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Case
     - Severity
     - Fix
     - Covering run
   * - D1
     - A far 1.5 kV HBM on the four-slice network with the trigger's pad
       decoupled. The trigger's rail barely moves, TRIG at the trigger
       peaks at 0.18 to 0.45 V and the thyristor never sets. The far
       slices turn on from their own kicks only and let go before 600 ns:
       the far gate's margin less V_tp reads -0.854 V at slow, -40 C,
       1.08 V behind 0.3 ohm and -0.083 V at slow, 105 C, 1.32 V behind
       1 ohm (network_decap on the cells without sense cells, *rc*).
     - serious
     - TRIG is a wired-OR bus. A sense cell beside every slice that does
       not abut the trigger lifts it on a fast rise of its own rail, and
       the trigger's thyristor then holds every slice (design note on the
       sense cell; design note on the network, section 6).
     - Own rows network_decap_hold_margin and network_decap_peak of
       ``signoff run signoff/sevrail_network.toml`` (every corner, 1.08
       and 1.32 V, -40 and 105 C, behind 0.1 and 1 ohm, *rc*, ``.ci/run`` of commit
       76adb84): margin at least 0.276 V (slow, -40 C, 1.08 V, 1 ohm),
       far pad at most 2.705 V (slow, 105 C, 1.32 V, 1 ohm). At the three
       corner crossings (``make crossings``, *rc*) the margin is at
       least 0.276 V.
   * - S1
     - A sense PMOS whose gate lags its rail through an RC gets only the
       rail's rise above the supply as V_SG on a powered chip, 1.3 to
       1.7 V at ss, -40 C, and would need 85 to 270 um to lift TRIG to the
       set level in time.
     - serious
     - The sense cell has its own detector and an inverter, so the
       pull-up's gate goes to the local VSS and its V_SG is the whole
       local rail. The pull-up is 30 um, the inverter's NMOS about 450
       times stronger than its PMOS, so that its threshold tracks V_tn on
       a lifted rail (design note on the sense cell, sections 2 and 6).
     - Own row sense_lift of ``signoff run signoff/sevrail_sense.toml``
       (every corner, 1.08 and 1.32 V, -40 and 105 C, sense cell and
       trigger *rc*): G1 past 0.5 V at most 11.3 ns after a 1.3 V step of
       the sense cell's rail, against 20 ns. Own rows sense_quiet_trig and
       sense_quiet_set: a 0.5 V step lifts TRIG by at most 0.95 mV and G1
       to at most 0.076 mV.
   * - S2
     - Decoupled rows behind 1 ohm alone. There the trigger's own detector
       already lifts TRIG part of the way, and a design can pass at 1 ohm
       and fail on a stiffer supply.
     - serious
     - The decoupled rows run behind 0.1 and 1 ohm, at 1.08 and 1.32 V.
     - network_decap_hold_margin and network_decap_peak behind 0.1 ohm:
       TRIG at the trigger peaks at least at 1.315 V and G1 at 1.096 V
       there (fast, *rc*), against at least 1.578 V and 1.366 V behind
       1 ohm. At ss devices with bcs passives, -40 C, behind 0.1 ohm the
       first sized sense cell did not set the thyristor, and its inverter
       was strengthened (design note on the sense cell, section 6.2).
   * - S3
     - A planted fault on the far sense cell alone is not caught, because
       the sense cells beside slices 2 and 3 see the rise too and set the
       thyristor by themselves.
     - serious
     - The fault is a patch to the sense cell, so every instance loses
       its pull-up at once (XSPU's gate on VDD), aimed at the short bench
       of sense_lift.
     - Fault check of ``signoff run signoff/sevrail_sense.toml``: with
       sense_pullup_gate_high.patch the thyristor never sets within the
       100 ns run at 12 of 12 conditions.
   * - S4
     - The hold from an anode near the supply. With the trigger's pad
       decoupled the anode starts near vdd, not at the stress's peak. On
       the landed trigger behind 0.1 ohm, with TRIG lifted from outside
       for 30 ns, HOLD_N stayed low 618 ns at fast, 105 C, 1.08 V, and 414
       and 460 ns at the crossing of ss devices with bcs passives.
     - serious
     - The decoupled hold row runs at 1.08 V as well as 1.32 V. The hold
       from the decoupled far zap is recorded at the corners and the
       crossings and stated in the datasheet. The release rows stay met
       with the sense cells in place.
     - network_decap_hold_margin at 1.08 and 1.32 V (above). Decoupled
       hold, ``make network`` (*rc*): at least 654 ns behind 0.1 ohm
       (fast, 105 C, 1.08 V). ``make crossings`` (*rc*): 458 ns at ss
       devices with bcs passives, 105 C, 1.08 V, behind 0.1 ohm, where the
       far gate's margin at 600 ns still reads 0.437 V (design note on the
       network, section 6.3; datasheet, section 12). The release rows of
       the network stay met with the sense cells (network_release_stiff
       2.75 us, *rc*).

9. Latch-up ties on the drawn cells
-----------------------------------

L1 was found on the drawn cells of the landed macro, by measuring LU.b on
every part of their N+ Activ rather than on each N+ area as a whole.
Figures come from the drawn layout.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - #
     - Case
     - Severity
     - Fix
     - Covering run
   * - L1
     - In each slice the tops of C_G's 20 um fingers, and of XMD and C_H
       above the kick, lie up to 20.82 um from the outline ring, the
       slice's only substrate tie, against LU.b's 20 um (four places in a
       slice, sixteen in the macro). The kit's LU.b in signoff's DRC flags
       an N+ area only when none of it is within 20 um of a tie, so it
       passes them.
     - serious
     - Two substrate ties on VSS inside the driver band, a column between
       C_G's left half and R_U and a strip under the hold devices' source
       bar (layout note, sections 1.1 and 1.5).
     - ``make lu-b``, run by ``make test`` before the sign-off, on the
       four drawn cells (``.ci/run`` of commit 667c1ca): farthest N+
       14.85 um from a tie in the slice and the macro, 11.31 um in the
       trigger, 6.45 um in the sense cell. tests/test_lu_b.py checks the
       measurement on small drawn cases.
