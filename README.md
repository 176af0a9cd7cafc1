# sevrail

sevrail is a transient, RC-triggered power-rail ESD clamp for the 1.2 V core
supply of a microcontroller on IHP SG13G2, built from the kit's thick-oxide
sg13_hv devices. A fast edge on VDD lifts the detector output TRIG, which
kicks the clamp gate low at once and sets a CMOS thyristor. The thyristor,
not the detector, holds the clamp on for about a microsecond and then lets
it go slowly, so the detector keeps a 40 ns time constant and stays blind to
power-up ramps. Its main figure is leakage. A test pin TM lets a production
tester fire the clamp at nominal supply, see it sink current and watch it
release. The thyristor's anode is fed from the supply only while it is
reset or TRIG is high, so the hold ends by the timer's own charge: the
clamp releases while powered on a supply behind 0.1 to 10 ohm, and the
release rows are run at both ends of that range (section 2).

## 1. Block diagram

sevrail is drawn as two cells, and a third serves the network mode. The
trigger (sevrail_trigger) holds the detector and the thyristor, and a
slice (sevrail_slice) holds a driver and a quarter of the clamp PMOS. The
compact macro sevrail is the trigger with four slices on one TRIG line and
one HOLD_N line, which run across every slice to the next. The drawing
shows the trigger and one slice, with VDD and VSS left out.

```
 ╔═ sevrail_trigger ══════════════════╗ ╔═ sevrail_slice, one of four ═══════════════╗
 ║              ┌─ TRIG ──────────────╫─╫───────┬────────────────────────────────────╫──►
 ║ ┌─────────┐  │     ┌─────────────┐ ║ ║ ┌─────▼───────┐  GATE   ┌────────────────┐ ║
 ║ │ detect  ├──┴────►│ thyristor   │ ║ ║ │ driver      ├────────►│ clamp PMOS     │ ║
 ║ │ rhigh + │        │ set, timer, │ ║ ║ │ 200 um kick │         │ 3 mm in 160    │ ║
 ║ │ MOS cap │    ┌──►│ TM pulls    │ ║ ║ │ on TRIG,    │         │ fingers,       │ ║
 ║ └─────────┘    │   │ TRIG up     │ ║ ║ │ hold on     │         │ source on VDD, │ ║
 ║                │   │             │ ║ ║ │ HOLD_N      │         │ drain on VSS   │ ║
 ║                │   └────┬────────┘ ║ ║ │             │         └────────────────┘ ║
 ║                │        │          ║ ║ └─────▲───────┘                            ║
 ║                │        └─ HOLD_N ─╫─╫───────┴────────────────────────────────────╫──►
 ╚════════════════╪═══════════════════╝ ╚════════════════════════════════════════════╝
                 TM
```

Where the slices are spread along a core ring, a sense cell
(sevrail_sense) sits beside every slice that does not abut the trigger. A
fast rise of its own rail lifts TRIG, so that a zap at a far pad sets the
thyristor even when the trigger's own pad is held by the board's
decoupling. TRIG is then a wired-OR line.

```
 ╔═ sevrail_sense, beside a far slice ══════════════════════════╗
 ║ ┌──────────┐  SD  ┌────────────┐  SN  ┌────────────────────┐ ║
 ║ │ detect   ├─────►│ inverter,  ├─────►│ 30 um PMOS pull-up │ ║
 ║ │ rhigh +  │      │ threshold  │      │ from the local VDD ├─╫──► TRIG
 ║ │ MOS cap  │      │ near V_tn  │      │                    │ ║
 ║ └──────────┘      └────────────┘      └────────────────────┘ ║
 ╚══════════════════════════════════════════════════════════════╝
```

Every cell is one hand-written SPICE subcircuit in cells/. The three upper
cells are wiring only, and the driver and the clamp are sized for one slice.

| Cell | Ports | Contents |
|---|---|---|
| sevrail | VDD VSS TM | compact macro: the trigger and four slices |
| sevrail_trigger | VDD VSS TM TRIG HOLD_N | detector and thyristor |
| sevrail_slice | VDD VSS TRIG HOLD_N | one driver and one clamp |
| sevrail_detect | VDD VSS TRIG | hv PMOS capacitor C_D (about 10 pF) and rhigh R_D (about 3.6 kohm), tau near 40 ns |
| sevrail_thyristor | VDD VSS TRIG TM HOLD_N | anode feed gated by the set state and TRIG, recharge feed, timing capacitor C_T, SCR pair with R_P and R_K, set device on TRIG, buffer to HOLD_N for four slices with its start-up capacitor C_HN, TM input pulling TRIG up |
| sevrail_driver | VDD VSS HOLD_N TRIG GATE | 200 um kick NMOS on TRIG, gate coupling capacitor C_G to VSS (about 4.4 pF), 5 um hold pull-down from HOLD_N, start-up capacitor C_H (about 0.11 pF) on its inverter, pull-up through a 4 um switch and rhigh R_U (40 um long) |
| sevrail_clamp | VDD VSS GATE | sg13_hv_pmos, 3 mm at L = 0.5 um in 160 fingers of 18.75 um, 12 mm in the four slices |
| sevrail_sense | VDD VSS TRIG | hv PMOS capacitor C_S (about 0.44 pF) and rhigh R_S (about 70 kohm), tau near 40 ns, an inverter with its threshold near V_tn (8 um NMOS over a 0.5 um by 5 um PMOS), and a 30 um PMOS from VDD to TRIG; only in the network |

TM is active high at the rail's level, with a weak pull-down. Nothing in
sevrail is clocked, so it has no logic. The check's logic rows (logic,
liberty, arcs, reference) do not apply and print N/A.

## 2. Results

The figures below come from the six sign-off runs of `.ci/run` in a
fresh clone of commit 76adb84, with signoff 1.6c on 2026-12-26. Every figure is from an extracted netlist of
the drawn cells, as the column says: *rc* with wiring resistance and
capacitance, *c* with capacitance only. The worst figure over the row's
corners, temperatures, supplies and mismatch samples is given. Only SIGNOFF
PASS is signed off.

`signoff run signoff/sevrail_slice.toml` and `signoff run
signoff/sevrail_trigger.toml` judge each drawn cell alone: zero DRC errors
in the kit's deck, an LVS match, its area against its floor-plan budget and
one row on the cell. Both verdicts were SIGNOFF PASS. The sense cell's own
configuration follows the network's below.

| Row | Limit | Worst | Netlist | Where |
|---|---|---|---|---|
| sevrail_slice area (own row) | at most 5,000 um2 | 4,932 um2 | layout | bounding box |
| slice_rail (own row), one slice at 0.25 A, 100 ns, TRIG high | at most 3.3 V | 2.50 V | rc | slow |
| sevrail_trigger area (own row) | at most 14,000 um2 | 12,258 um2 | layout | bounding box |
| trigger_hold (own row), HOLD_N low after a TRIG pulse, rail at 2.5 V | at least 800 ns | 1590 ns | rc | fast |

`signoff run signoff/sevrail_layout.toml` judges the compact macro, the
trigger and four slices drawn as one cell and extracted flat. Its verdict
was SIGNOFF PASS: zero DRC errors, an LVS match, and the rows below, which
depend on wiring resistance.

| Row | Limit | Worst | Netlist | Where |
|---|---|---|---|---|
| hbm_peak, peak rail, 1.5 kV HBM | at most 3.3 V | 2.86 V | rc | slow, 105 C, 1.32 V |
| cdm_on_rc (own row), gate past threshold after the CDM step | at most 500 ps | 150 ps | rc | slow, unpowered |
| function_rc (own row), rail at 1 A, 100 ns, every corner | at most 3.3 V | 2.71 V | rc | slow, 105 C, 1.32 V |
| area, the macro's bounding box | at most 35,000 um2 | 34,725 um2 | layout | 174.92 um by 198.52 um |

`signoff run signoff/sevrail_network.toml` judges the network mode: the
trigger at one end of a line of four slices, with 0.25 ohm (at 27 C, 1.28
times at 105 C) in each rail and 1 mm of 2 um Metal2 on TRIG and HOLD_N
between neighbours, the stress at the far slice and the supply at the
trigger's end (design note on the network), and a sense cell beside
slices 2, 3 and 4. The rows read the far slice's own gate against its
local rails. The decoupled rows hold the trigger's pad pair at vdd behind
0.1 or 1 ohm through a supply that sinks as well as sources, as a board's
decoupling does. Its verdict was SIGNOFF PASS.

| Row | Limit | Worst | Netlist | Where |
|---|---|---|---|---|
| network_hbm_peak (own row), zapped far pad, 1.5 kV HBM | at most 3.3 V | 3.00 V | rc | slow, 105 C, unpowered |
| network_kick_gate (own row), far gate against its VSS 5 ns into the far HBM | at most 0.6 V | 0.043 V | rc | slow, 105 C, 1.32 V |
| network_hold_margin (own row), far V(VDD) - V(GATE) - \|V_tp\| at 600 ns | at least 0 V | 0.151 V | rc | fast, -40 C, unpowered |
| network_cdm_on (own row), far gate past threshold after the far CDM step | at most 500 ps | 149 ps | rc | slow, unpowered |
| network_release_stiff (own row), release after a powered far HBM, behind 0.1 ohm | at most 5 us | 2.75 us | rc | slow |
| network_ramp_quiet (own row), 1e5 and 1e6 V/s power-up ramps at the trigger's end | at most 1 mA | 0.278 mA | rc | fast, 105 C, 1.08 V, 1e6 V/s |
| network_decap_hold_margin (own row), far V(VDD) - V(GATE) - \|V_tp\| at 600 ns, trigger's pad decoupled | at least 0 V | 0.276 V | rc | slow, -40 C, 1.08 V, 1 ohm |
| network_decap_peak (own row), zapped far pad, trigger's pad decoupled | at most 3.3 V | 2.70 V | rc | slow, 105 C, 1.32 V, 1 ohm |

Without sense cells the decoupled far zap never set the thyristor: TRIG
at the trigger peaked at 0.18 to 0.45 V, and the far gate's margin less
\|V_tp\| at 600 ns read -0.854 V at slow, -40 C, 1.08 V behind 0.3 ohm and
-0.083 V at slow, 105 C, 1.32 V behind 1 ohm (*rc*, design note on the
network, section 6). With them TRIG at the trigger peaks at 1.27 V or more
and every slice is held. In the same runs the bench prints TRIG at the
trigger and G1 beside the rows' figures.

`signoff run signoff/sevrail_sense.toml` judges the sense cell: zero DRC
errors, an LVS match, its area and its own rows on the sense cell and the
trigger extracted with wiring resistance, with TRIG loaded by four slices
and three bus segments and the trigger's rail held at vdd behind 0.1 ohm.
Its verdict was SIGNOFF PASS.

| Row | Limit | Worst | Netlist | Where |
|---|---|---|---|---|
| sevrail_sense area (own row) | at most 1,500 um2 | 613 um2 | layout | 36.21 um by 16.94 um |
| sense_lift (own row), G1 past 0.5 V after the sense cell's rail steps 1.3 V above the supply in 1 ns | at most 20 ns | 11.3 ns | rc | slow, 105 C, 1.08 V |
| sense_quiet_trig (own row), TRIG's rise at the trigger after a 0.5 V, 100 ps step of the sense cell's rail | at most 0.3 V | 0.95 mV | rc | slow, -40 C, 1.08 V |
| sense_quiet_set (own row), G1's peak after the same step | at most 0.5 V | 0.076 mV | rc | fast, 105 C, 1.32 V |

At power-up the thyristor's buffer drives HOLD_N neither way until the
rail nears 1 V, and on the network the HOLD_N bus's capacitance to VSS
held it low, so that every slice's hold path pulled its gate down (15.5
mA at slow, -40 C, 1.32 V, 1e6 V/s). The trigger's start-up capacitor
C_HN from HOLD_N to VDD couples it up with the rail instead (design note
on the network, section 5).

`signoff run signoff/sevrail.toml` judges every row on the trigger and
slices extracted with capacitance only, under the wiring-only top level.
Its verdict was SIGNOFF PASS. The model rows compare the Python model,
whose parameters come from schematic block runs at the corner, with the
transistor HBM on the *c* netlist.

| Row | Limit | Worst | Netlist | Where |
|---|---|---|---|---|
| leak_typ, leakage at 1.2 V, 27 C, tt | at most 50 nA | 0.429 nA | c | tt |
| leak_fast_hot, leakage at 1.32 V, 105 C, ff | at most 10000 nA | 273 nA | c | fast |
| leak_typ_stretch (stretch) | at most 5 nA | 0.429 nA | c | tt |
| hbm_peak, peak rail, 1.5 kV HBM | at most 3.3 V | 2.84 V | c | slow, 105 C, 1.32 V |
| hbm_hold, clamp on-time, 1.5 kV HBM | at least 600 ns | 888 ns | c | fast, -40 C, unpowered |
| cdm_on, gate past threshold after the CDM step | at most 500 ps | 145 ps | c | slow, unpowered |
| ramp_quiet, peak current on 1e5 and 1e6 V/s ramps | at most 1 mA | 0.090 mA | c | fast, 105 C, 1.08 V, 1e6 V/s |
| release_stress, release after 1 A, 100 ns, behind 10 ohm | at most 5 us | 3.60 us | c | slow, -40 C, 1.32 V |
| release_test, release after a test pulse, behind 10 ohm | at most 5 us | 1.93 us | c | slow, -40 C, 1.32 V |
| release_stiff_test (own row), release after a test pulse, behind 0.1 ohm | at most 5 us | 2.15 us | c | slow, -40 C, 1.32 V |
| release_stiff_stress (own row), release after 1 A, 100 ns, behind 0.1 ohm | at most 5 us | 3.34 us | c | slow, -40 C, 1.08 V |
| release_stiff_hbm (own row), release after a powered 1.5 kV HBM, behind 0.1 ohm | at most 5 us | 3.21 us | c | slow, -40 C, 1.08 V |
| test_long_pulse (own row), release after a 5 us test pulse, behind 0.1 ohm | at most 5 us | 2.15 us | c | slow, -40 C, 1.32 V |
| test_long_pulse_sink (own row), least sink through a 5 us test pulse | at least 20 mA | 50.8 mA | c | slow, -40 C, 1.08 V |
| cycle_while_set (own row), supply current on the ramp back after a power cycle during a test pulse | at most 1 mA | 0.238 mA | c | fast, 105 C, 1.08 V |
| test_sink (stretch), sink at 1.08 V behind 1 ohm | at least 20 mA | 62.5 mA | c | tt |
| function_tt, rail at 1 A, 100 ns, typical | at most 3.3 V | 2.35 V | c | tt |
| function, rail at 1 A, 100 ns, every corner | at most 3.3 V | 2.65 V | c | slow, 105 C, 1.32 V |
| model_vpeak, model's HBM peak against the transistors' | at most 10 % | 1.9 % | model against c | fast, 1.32 V |
| model_hbm_peak (own row), model's HBM peak | at most 3.3 V | 2.58 V | model | fast, 1.32 V |
| model_on_time (own row), model's HBM on-time against the transistors' | at most 10 % | 5.9 % | model against c | slow, 1.08 V |
| hold_mismatch, 16 samples | at least 600 ns | 1784 ns | c | tt, 27 C, 1.2 V |
| release_mismatch, 16 samples | at most 5 us | 3.02 us | c | tt, 1.32 V, 10 ohm |
| ramp_mismatch, 16 samples | at most 1 mA | 0.0457 mA | c | tt, 1.32 V |
| dip_quiet (own row), dip to 0.4 V and back at 1e6 V/s | at most 1 mA | 0.0479 mA | c | fast, 105 C, 1.32 V |
| release_trig_stress (own row), TRIG after release | at most 0.1 V | 0.0963 V | c | fast, -40 C, 1.32 V, 10 ohm |
| release_trig_test (own row), TRIG after release | at most 0.1 V | 0.0963 V | c | fast, -40 C, 1.32 V, 10 ohm |
| gate_falls_stress (own row), GATE falls | exactly 1 | 1 | c | every run |
| gate_falls_test (own row), GATE falls | exactly 1 | 1 | c | every run |
| test_sets_thyristor (own row), G1 during a test pulse | at least 0.5 V | 0.808 V | c | fast, 105 C, 1.08 V |

The turn-on and 1 A figures read lower without resistance, so the *rc*
figures of the macro's table are the binding ones. TopMetal2 straps both
rails over the macro, and the rails and gate wiring take about 0.06 V at
1 A (2.71 V on *rc* against 2.65 V on *c*), where they took 0.56 V before
the straps (layout note, section 3). The hbm bench also prints the least
of the four slices' gate margins at the moment of the peak
(gate_margin_peak_v), at least 0.95 V at every powered corner in the *rc*
run, where the peak comes within 1 ns of the step. The cdm bench prints
the rail's own peak (vpeak_v), which on a powered rail reaches 3.11 V at
slow, 1.32 V (*rc*) before the clamp conducts. After a powered HBM the bench's one-way supply leaves the rail a
little above vdd, because nothing sinks the generator's last charge.

Every planted fault (tests/faults/) was caught in the same runs. On the
extracted netlist, with the layout redrawn from the patched cell: an anode
feed with its gate on VSS fails release_stress, the earlier anode switch
(gate on G1, n-well on the anode) put back fails release_stiff_test, a
dead test pull-up fails release_test, an open set device fails
test_sets_thyristor, a timing capacitor at a quarter of its size fails
hbm_hold (421 ns at fast, 105 C, 1.08 V), and every slice's kick gate
drawn to VSS lifts the model's own HBM peak to 4.21 V and fails
model_hbm_peak. In the layout, a clamp finger left off the gate bar fails
LVS on the macro. On the network, the far slice's TRIG input tied to its
own VSS fails network_kick_gate, and its HOLD_N input tied to its own VDD
fails network_hold_margin. The sense cell's pull-up with its gate on VDD,
in every sense instance at once, fails sense_lift (the thyristor never
sets within the 100 ns run). The whole .ci/run, in a fresh clone with an
empty HOME and nothing beside it, exited 0 after 56 minutes on this
8-core machine while outside records ran beside it at the lowest
priority; its processor time was not measured (design note on the
extracted run time).
At the crossing of ff devices with wcs passives the 1e6 V/s power-up ramp draws
at most 0.138 mA at 105 C (`make crossings` on the former one-clamp drawing, *c*); it drew 1.39 mA there
before the start-up capacitor C_H (design note on the power-up ramp at ff
devices with wcs passives).

The datasheet (doc/datasheet.md) gives the curves, the ESD figures against
level and corner, the trigger map and the model. Every open item is listed
in signoff/pending.

The drawn macro is shown below (`make layout-png`). It measures 174.92 um
by 198.52 um, 1.16 times as high as it is wide, and its area is
sevrail.area_um2 = 34,725 um2, from the drawn layout (`signoff run
signoff/sevrail_layout.toml`). TopMetal2 fingers over the rail stripes
join a VDD bar along the lower edge and a VSS bar along the upper edge. A mirrored pair of
slices sits above the trigger and another below it. Each slice, 77.16 um
by 63.92 um and 4,932 um2 (`signoff run signoff/sevrail_slice.toml`),
holds its 160 clamp fingers in two rows in one n-well and its driver in a
band under them, inside one p+ ring on its outline that a mirrored
neighbour shares, with two more substrate ties inside the band. No part of
any N+ Activ in the drawn cells lies farther than 14.85 um from a
substrate tie, against the 20 um of LU.b (`make lu-b`, drawn layout). The trigger, 174.92 um by 70.08 um and 12,258 um2
(`signoff run signoff/sevrail_trigger.toml`), holds C_D on a VDD shelf,
C_T and C_W in a band below it and the thyristor's logic on a shelf under
that, with the thyristor's wells kept apart (layout note).

![Layout](doc/sevrail_layout.png)

The plot below shows the rail, the clamp gate and the thyristor's state
node under a 1.5 kV HBM at tt, -40 C, unpowered and at 1.32 V (extracted,
*c*, from `make hbm`).

![HBM at tt](doc/hbm_tt.png)

## 3. Use

The project needs these tools on the machine: `signoff`, the project's
sign-off command, ngspice 45, Magic and netgen (which signoff runs for LVS
and extraction), KLayout's Python module and the IHP SG13G2 0.3.0 kit under
`$PDK_ROOT`. `make setup` installs gdstk and the other Python packages. Only a run whose last line is SIGNOFF PASS is signed off. A
SIGNOFF OPEN verdict means that everything that failed stands in
signoff/pending.

Two commands do the whole set-up on a fresh machine. The first runs the
main job, the HBM bench at the typical corner, and prints its figures and
writes build/hbm_tt.png. The second passes the tests.

    make setup hbm
    make setup test

`make test` runs the unit tests of the project's own measurement code,
draws the layout (`make layout`, the four cells' GDS under build/gds/ from
layout/sevrail.py), measures LU.b on every part of their N+ Activ
(`make lu-b`, which fails if any part lies over 20 um from a substrate tie,
because the kit's LU.b in signoff's DRC flags an N+ area only when none of
it is in reach) and then runs `signoff run` whole on each of the six
configurations in signoff/: the slice and the trigger alone, then the
compact macro, the network and the sense cell beside the main
configuration signoff/sevrail.toml. `bash .ci/run` does the same
in CI and prints signoff/pending at the end. The longer targets below run
outside CI, and their results are recorded in doc/notes/ and the datasheet.

| Target | Runs |
|---|---|
| `make tables` | the device tables in tables/ |
| `make crossings` | the benches at the corner crossings |
| `make sweeps` | the ramp map, leakage against temperature and the negative HBM |
| `make model-map` | the model's trigger map over rate, supply and temperature, after `make sweeps` |
| `make plots` | the datasheet's TLP, leakage, CDM and test-mode curves |
| `make rbus` | the largest pad-to-clamp bus resistance that keeps hbm_peak, on the drawn clamp with wiring resistance |
| `make network` | the network records: four and eight slices under a far zap, with the trigger's pad decoupled too, a supply pad between slices, the test mode and the largest ring segment |

## 4. Views for integration

A chip team places and connects sevrail through three views, listed below.

| View | File | Source |
|---|---|---|
| LEF abstract | build/lef/sevrail.lef | written from the drawn layout by layout/sevrail_lef.py, never committed |
| xschem symbol | xschem/sevrail.sym | written by hand |
| Verilog black box | cells/sevrail.v | written by hand |

`make layout` draws build/gds/sevrail.gds and then writes the LEF, and
`make lef` writes the LEF again from the existing GDS. The macro is of class
BLOCK, 174.92 um by 198.52 um (`make lef`, from the drawn layout), with its
ORIGIN at the layout's lower-left corner and FOREIGN sevrail at 0 0. The
pins of the abstract are given below.

| Pin | Direction | Use | Layer and shape |
|---|---|---|---|
| VDD | INOUT | POWER | TopMetal2, a comb: a bar 10 um high along the lower edge and four fingers 20.58 um wide |
| VSS | INOUT | GROUND | TopMetal2, a comb: a bar 10 um high along the upper edge and three fingers 9 to 17.5 um wide |
| TM | INPUT | SIGNAL | Metal3, a 0.6 um track across the macro, reached at the left edge |

A core-ring bus meets each rail along a whole edge. The obstruction covers
the whole macro on every metal layer that the layout draws, read from the
GDS (Metal1 to TopMetal2 today), so no wire of the chip crosses the clamp's
rail combs. The trigger, the slice and the sense cell get abstracts of
their own (build/lef/sevrail_trigger.lef, sevrail_slice.lef,
sevrail_sense.lef) and Verilog black boxes (cells/*.v) for the network
(datasheet, section 12). The lef check of
`signoff run signoff/sevrail_layout.toml` judges the abstract against the
GDS.

The symbol netlists as `X1 VDD VSS TM sevrail` and never descends into a
schematic, so the testbench must include cells/sevrail.spice and the four
block files. The Verilog module has the three ports and no body.

## 5. Files

The tree is laid out as follows.

| Path | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block, and Verilog black boxes of the macro and of the trigger, slice and sense cells |
| layout/ | the layout script, which draws the whole clamp from the cell netlists with the kit's PCells, the LEF writer, the LU.b measurement and the script for the picture |
| benches/ | ngspice decks: leak, hbm, hbm_neg, cdm, ramp, tlp, testmode, dip, cycle, ramp_tm, tlp_iv, the block benches clamp_iv, driver_kick, detect_tau, thyristor_hold, thyristor_stiff, slice_tlp, trigger_hold, sense_lift, sense_quiet, the network decks (network_*), their measurement includes, the crossing, network and plot configurations, and the plot scripts |
| model/ | the Python model, its command bench and block decks, and the trigger map |
| tables/ | gm/ID, threshold, leakage, capacitance and delay tables of sg13_hv devices, with their generator |
| xschem/ | the symbol of sevrail |
| signoff/ | the six configurations (main, macro, network, slice, trigger, sense), the locked limits copies and the pending list |
| doc/ | datasheet, design review table, design notes and plots |
| tests/ | tests of the benches' measurements on known waveforms (cases/), of the model and of the LU.b measurement on small drawn cases, and deliberate test bugs that signoff applies to a copy (faults/) |
