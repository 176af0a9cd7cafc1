# sevrail: transient rail clamp for a 1.2 V core supply

sevrail is an RC-triggered power-rail ESD clamp for the 1.2 V core supply
of a microcontroller on IHP SG13G2, built only from the kit's thick-oxide
sg13_hv devices. A fast edge on VDD lifts the detector output TRIG, which
pulls the clamp gate low through a kick transistor at once and sets a CMOS
thyristor. The thyristor holds the clamp on for about a microsecond, longer
than a human-body discharge, and then lets it go slowly. Because the
detector no longer has to hold the clamp, its time constant stays near
40 ns, and power-up ramps up to 1e6 V/s leave the clamp off. A test pin TM
lets a production tester fire the clamp at the normal supply, see it sink
current and watch it release.

The kit's device models carry no snapback and no junction breakdown.
Every figure above the operating supply in this datasheet (the ESD peaks,
the TLP curve, the CDM rail and the negative HBM) is therefore an estimate
of the circuit as the models describe it, not of the silicon's failure
levels.

Every figure names the run that made it and the netlist it comes from:
*rc* is the drawn clamp extracted with wiring resistance and capacitance,
*c* the same with capacitance only, *schematic* the hand-written cells, and
*model* the Python model of section 11. The sign-off figures come from the
last `signoff run` of the configurations on this tree (signoff 1.6c,
2026-12-25). Sections 5 to 8 and the trigger map of section 6 give the
curves and swept figures of the former one-clamp drawing (one 12 mm PMOS
with one driver), whose sign-off rows the trigger with four slices repeats
within a few percent on the *c* netlist (section 4); they were not rerun
on the trigger and slices.

## 1. Description

The clamp is drawn as two cells. The trigger (sevrail_trigger) holds the
detector and the thyristor, which carry nearly all the capacitors. A slice
(sevrail_slice) holds a quarter of the clamp PMOS with its own driver. The
macro sevrail places the trigger once and the slice four times, all on one
TRIG line and one HOLD_N line, which run across every slice to the next.
The drawing shows the trigger and one slice. VDD and VSS reach every block
and are left out.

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

The blocks and their main devices are listed below, the driver and the
clamp as they stand in each slice.

| Block | Cell | Contents |
|---|---|---|
| detector | sevrail_trigger | hv PMOS capacitor C_D (about 10 pF) from VDD to TRIG, rhigh R_D (about 3.6 kohm) to VSS |
| thyristor | sevrail_trigger | anode feed gated by the set state and TRIG, recharge feed, timing capacitor C_T (about 5.2 pF), SCR pair with R_P and R_K, set device on TRIG, buffer to HOLD_N for four slices with its start-up capacitor C_HN, TM input that pulls TRIG up |
| driver | sevrail_slice | 200 um kick NMOS on TRIG, gate coupling capacitor C_G (about 4.4 pF), 5 um hold pull-down from HOLD_N, start-up capacitor C_H (about 0.11 pF), pull-up through a 4 um switch and rhigh R_U (40 um long) |
| clamp | sevrail_slice | sg13_hv_pmos, 3 mm at L = 0.5 um in 160 fingers of 18.75 um, drain on VSS, 12 mm in the four slices |

Every device of a slice's driver is a quarter of what one driver for the
whole clamp would need, so the four slices load TRIG and HOLD_N as one
such driver would, and each gate keeps the same release slew (R_U four
times longer against a quarter of the gate capacitance).

In normal operation every slice's clamp gate sits at VDD and the clamp
draws only its leakage. An ESD edge turns every slice on within a few
hundred picoseconds, each through its own kick. The thyristor's timing
capacitor then holds HOLD_N low, and each driver keeps its gate at VSS
until the capacitor has discharged to the thyristor's holding level. The
pull-ups then lift the gates over several hundred nanoseconds, so a
powered rail steps back slowly and TRIG stays below the set level.

The anode feed charges C_T from VDD only while the thyristor is reset or
TRIG is high. Once the stress or the test pulse is over, nothing fed from
the supply holds C_T, so the hold ends by its own charge however stiff the
supply is. The clamp releases while powered on a supply behind 0.1 to
10 ohm (section 7).

## 2. Pins

The pins of sevrail are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD | inout | protected rail, 1.2 V core supply |
| VSS | inout | ground |
| TM | input | test mode, active high at the rail's level, weak pull-down inside; tie to VSS when unused |

The trigger and the slice can also be placed apart, with the slices along
a core ring (section 12). The pins of sevrail_trigger are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD | inout | protected rail |
| VSS | inout | ground |
| TM | input | test mode, as on sevrail |
| TRIG | output | detector output to every slice's kick, high on a fast rail edge and while TM is high |
| HOLD_N | output | low while the thyristor is set, to every slice's hold path |

The pins of sevrail_slice are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD | inout | protected rail, the clamp's source and n-well |
| VSS | inout | ground, the clamp's drain |
| TRIG | input | from the trigger, turns the slice's kick on |
| HOLD_N | input | from the trigger, holds the slice's clamp gate at VSS while low |

The pins of sevrail_sense, which is placed only in the network (section
12), are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD | inout | the local rail, beside a slice's VDD |
| VSS | inout | the local ground, beside a slice's VSS |
| TRIG | output | pulled up to the local VDD for tens of nanoseconds on a fast rise of the local rail, and otherwise left to the trigger |

## 3. Operating conditions

The clamp is specified over the conditions below. The three sign-off
corners combine them as tt (1.2 V, 27 C), slow (ss devices, wcs passives,
1.08 V, -40 C) and fast (ff devices, bcs passives, 1.32 V, 105 C). Rows
that carry their own supplies and temperatures run them at each corner.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Supply ramp at power-up, no trigger | | | 1e6 | V/s |
| TM high level | VDD - 0.1 | VDD | VDD | V |

## 4. Electrical characteristics

The rows of the specification and the project's own rows are given below
with their limits and their worst figures over every corner, supply,
temperature and mismatch sample that the row runs, from the runs of
`.ci/run` in a fresh clone of commit 76adb84. The first table comes
from `signoff run signoff/sevrail_layout.toml` (verdict SIGNOFF PASS), which
judges the rows whose figures depend on wiring resistance on the compact
macro extracted flat with resistance (*rc*). The cells' own rows and the
network's rows are in section 12 and in the README.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| hbm_peak, peak rail, 1.5 kV HBM | at most 3.3 V | 2.86 V | slow, 105 C, 1.32 V | rc |
| cdm_on_rc (own row), gate past threshold after the CDM step | at most 500 ps | 150 ps | slow, unpowered | rc |
| function_rc (own row), rail at 1 A, 100 ns | at most 3.3 V | 2.71 V | slow, 105 C, 1.32 V | rc |

The second table comes from `signoff run signoff/sevrail.toml` (verdict
SIGNOFF PASS), which judges every row on the trigger and the four slices,
each extracted with capacitance only (*c*), under the wiring-only top
level. The model rows compare the model, whose parameters come from
schematic block runs, with the transistor HBM on the *c* netlist.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| leak_typ, leakage at 1.2 V, 27 C | at most 50 nA | 0.429 nA | tt | c |
| leak_typ_stretch (stretch) | at most 5 nA | 0.429 nA | tt | c |
| leak_fast_hot, leakage at 1.32 V, 105 C | at most 10000 nA | 273 nA | fast | c |
| hbm_peak, peak rail, 1.5 kV HBM | at most 3.3 V | 2.84 V | slow, 105 C, 1.32 V | c |
| hbm_hold, clamp on-time, 1.5 kV HBM | at least 600 ns | 888 ns | fast, -40 C, unpowered | c |
| hold_mismatch, 16 samples | at least 600 ns | 1784 ns | tt, 27 C, 1.2 V | c |
| cdm_on, gate past threshold after the CDM step | at most 500 ps | 145 ps | slow, unpowered | c |
| ramp_quiet, 1e5 and 1e6 V/s power-up ramps | at most 1 mA | 0.090 mA | fast, 105 C, 1.08 V, 1e6 V/s | c |
| ramp_mismatch, 16 samples | at most 1 mA | 0.0457 mA | tt, 1.32 V, 1e6 V/s | c |
| dip_quiet (own row), dip to 0.4 V and back at 1e6 V/s | at most 1 mA | 0.0479 mA | fast, 105 C, 1.32 V | c |
| cycle_while_set (own row), supply current on the ramp back after a power cycle during a test pulse, behind 0.1 ohm | at most 1 mA | 0.238 mA | fast, 105 C, 1.08 V | c |
| release_stress, after 1 A, 100 ns, behind 10 ohm | at most 5 us | 3.60 us | slow, -40 C, 1.32 V | c |
| release_stiff_stress (own row), after 1 A, 100 ns, behind 0.1 ohm | at most 5 us | 3.34 us | slow, -40 C, 1.08 V | c |
| release_stiff_hbm (own row), after a powered 1.5 kV HBM, behind 0.1 ohm | at most 5 us | 3.21 us | slow, -40 C, 1.08 V | c |
| release_mismatch, 16 samples, behind 10 ohm | at most 5 us | 3.02 us | tt, 27 C, 1.32 V | c |
| release_test, after a test pulse, behind 10 ohm | at most 5 us | 1.93 us | slow, -40 C, 1.32 V | c |
| release_stiff_test (own row), after a test pulse, behind 0.1 ohm | at most 5 us | 2.15 us | slow, -40 C, 1.32 V | c |
| test_long_pulse (own row), after the fall of a 5 us test pulse, behind 0.1 ohm | at most 5 us | 2.15 us | slow, -40 C, 1.32 V | c |
| test_long_pulse_sink (own row), least sink through a 5 us test pulse, behind 0.1 ohm | at least 20 mA | 50.8 mA | slow, -40 C, 1.08 V | c |
| release_trig_stress (own row), TRIG after release | at most 0.1 V | 0.0963 V | fast, -40 C, 1.32 V, 10 ohm | c |
| release_trig_test (own row), TRIG after release | at most 0.1 V | 0.0963 V | fast, -40 C, 1.32 V, 10 ohm | c |
| gate_falls_stress, gate_falls_test (own rows) | exactly 1 | 1 | every run | c |
| test_sets_thyristor (own row), G1 during a test pulse | at least 0.5 V | 0.808 V | fast, 105 C, 1.08 V | c |
| test_sink (stretch), sink at 1.08 V behind 1 ohm | at least 20 mA | 62.5 mA | tt | c |
| function_tt, rail at 1 A, 100 ns | at most 3.3 V | 2.35 V | tt | c |
| function, rail at 1 A, 100 ns | at most 3.3 V | 2.65 V | slow, 105 C, 1.32 V | c |
| model_vpeak, model's HBM peak against the transistors' | at most 10 % | 1.9 % | fast, 1.32 V | model against c |
| model_hbm_peak (own row), model's HBM peak | at most 3.3 V | 2.58 V | fast, 1.32 V | model |
| model_on_time (own row), model's HBM on-time against the transistors' | at most 10 % | 5.9 % | slow, 1.08 V | model against c |

The turn-on and 1 A figures read lower without wiring resistance, so the
*rc* figures of the first table bind where a row stands in both. The
rows held at the three corner crossings too on the former one-clamp
drawing (`make crossings`, *c*, not rerun on the trigger and slices): the
worst are hbm_peak 2.84 V at ss devices with bcs passives, 105 C, 1.32 V, hbm_hold 888 ns unpowered at -40 C,
release_stress 4.04 us at ff devices with wcs passives, -40 C, 1.32 V,
release_trig_stress 0.097 V there, and ramp_quiet 0.138 mA at ff devices
with wcs passives, 105 C. Behind 0.1 ohm the crossings release within
3.63 us of a 1 A pulse or a powered 1.5 kV HBM and within 2.70 us of a
test pulse, all at ff devices with wcs passives (corner crossings note,
section 5).

## 5. ESD figures

### 5.1 Human-body model

The hbm bench applies the military method's network (100 pF, 1.5 kohm,
7.5 uH) with a 1 ns step behind a coupling diode, unpowered and on a
powered rail. The rail peaks either at the edge, before the clamp has
fully turned on (powered), or at the network's current peak of about
0.9 A, near 18 ns (unpowered). The plot shows both cases at tt, -40 C
(`make hbm`, *c*).

![HBM at tt](hbm_tt.png)

The peak and on-time against the HBM level are given below, as the worst
over the three corners, -40 and 105 C, and the supplies 0, 1.08 and
1.32 V (`signoff sim signoff/sevrail.toml hbm --corner tt,slow,fast
--samples 0 -j 2 --at vhbm=250,500,1500`, *c*, on the compact layout).

| HBM level | Supply | Peak rail, worst | On-time, shortest | On-time, longest |
|---|---|---|---|---|
| 250 V | unpowered | 2.83 V (fast, -40 C) | 583 ns (fast, 105 C) | 631 ns |
| 250 V | 1.08 or 1.32 V | 2.62 V (slow, -40 C, 1.32 V) | 1201 ns (fast, 105 C, 1.08 V) | 2236 ns |
| 500 V | unpowered | 1.72 V (slow, -40 C) | 729 ns (fast, -40 C) | 732 ns |
| 500 V | 1.08 or 1.32 V | 2.70 V (slow, -40 C, 1.32 V) | 1205 ns (fast, 105 C, 1.08 V) | 2222 ns |
| 1.5 kV | unpowered | 2.53 V (slow, 105 C) | 888 ns (fast, -40 C) | 891 ns |
| 1.5 kV | 1.08 or 1.32 V | 2.84 V (slow, 105 C, 1.32 V) | 1358 ns (fast, 105 C, 1.08 V) | 2298 ns |

The model of section 11 predicts the same figures at each corner's own
temperature, unpowered and at the corner's supply. Its predictions are
given below beside the transistors' at the same point (`signoff sim
signoff/sevrail.toml model --corner tt,slow,fast --samples 0 --at
vhbm=250,500` for 250 and 500 V, and `signoff run signoff/sevrail.toml`
for 1.5 kV; model against *c*).

| HBM level | Corner | Supply | Peak, model | Peak, transistors | On-time, model | On-time, transistors |
|---|---|---|---|---|---|---|
| 250 V | tt, 27 C | unpowered | 1.38 V | 1.48 V | 629 ns | 629 ns |
| 250 V | tt, 27 C | 1.2 V | 2.39 V | 2.39 V | 1739 ns | 1696 ns |
| 250 V | slow, -40 C | unpowered | 1.53 V | 1.63 V | 628 ns | 628 ns |
| 250 V | slow, -40 C | 1.08 V | 2.40 V | 2.39 V | 1916 ns | 1965 ns |
| 250 V | fast, 105 C | unpowered | 1.49 V | 1.31 V | 429 ns | 583 ns |
| 250 V | fast, 105 C | 1.32 V | 2.35 V | 2.36 V | 1418 ns | 1323 ns |
| 500 V | tt, 27 C | unpowered | 1.52 V | 1.58 V | 730 ns | 730 ns |
| 500 V | tt, 27 C | 1.2 V | 2.46 V | 2.47 V | 1749 ns | 1689 ns |
| 500 V | slow, -40 C | unpowered | 1.60 V | 1.72 V | 729 ns | 729 ns |
| 500 V | slow, -40 C | 1.08 V | 2.47 V | 2.47 V | 1936 ns | 1930 ns |
| 500 V | fast, 105 C | unpowered | 1.46 V | 1.46 V | 730 ns | 732 ns |
| 500 V | fast, 105 C | 1.32 V | 2.43 V | 2.46 V | 1426 ns | 1331 ns |
| 1.5 kV | tt, 27 C | unpowered | 2.25 V | 2.25 V | 889 ns | 889 ns |
| 1.5 kV | tt, 27 C | 1.2 V | 2.58 V | 2.62 V | 1789 ns | 1804 ns |
| 1.5 kV | slow, -40 C | unpowered | 2.29 V | 2.29 V | 889 ns | 888 ns |
| 1.5 kV | slow, -40 C | 1.08 V | 2.57 V | 2.60 V | 2161 ns | 2289 ns |
| 1.5 kV | fast, 105 C | unpowered | 2.23 V | 2.23 V | 890 ns | 891 ns |
| 1.5 kV | fast, 105 C | 1.32 V | 2.58 V | 2.63 V | 1455 ns | 1382 ns |

At 250 and 500 V the model holds the powered peak within 1.2 % and the
powered on-time within 7.2 %, and the unpowered on-time within 0.2 % where
the rail's decay ends it. It reads the unpowered peak up to 7.3 % low at
tt and slow and 14 % high at fast, 250 V (the cause was not studied). At
fast, 250 V the thyristor resets first, and the model ends the hold at
429 ns against the transistors' 583 ns: on a weak discharge the anode
starts near V_off, where the log law is most sensitive to its start.

On an unpowered rail the on-time ends when the rail, discharging after the
stress, falls below the clamp's threshold, so it grows with the level. At
250 V at fast, -40 C the thyristor did not set in this run (the bench
printed no t_set), the on-time read 595 ns, and the unpowered rail then
rose slowly to 2.83 V at the end of the 5 us, under 3.3 V; on the former
layout no unpowered run at 250 V passed 1.62 V. The cause was not studied. At
250 V at fast, 105 C the thyristor resets first, at 562 ns, because the
anode charges only to the low peak of a weak discharge. On a powered rail
the supply holds the clamp on until the thyristor resets. The bench's peak
is taken over the whole 5 us after the discharge, so the rail rises no
higher than the value given after the clamp lets go. The on-time counts a
reset only once the thyristor has set (design note on the hold
measurement after a weak discharge).

The hold from an anode that starts at the supply, the case of a weak
stress on a powered rail, is the thyristor_hold bench's t_hold_1p32 (anode
at 1.32 V, schematic blocks with the extracted port loads). It reads
856 ns at tt, 979 ns at slow and 698 ns at fast (the model bench's own
runs at each corner, `signoff run signoff/sevrail.toml`), and the
crossings give 557 ns at ss devices with bcs passives and 1245 ns at ff
devices with wcs passives (`make crossings`). The 557 ns at the crossing
is shorter than the 600 ns that the specification asks of a 1.5 kV
discharge, which does hold there (888 ns unpowered, 1174 ns and more
powered). The hold from a low anode matters only for weak stresses, and
it is a property of the timer that no row judges.

### 5.2 Charged-device edge

The cdm bench drives a 3 V step with a 100 ps rise through 10 ohm into VDD.
The clamp gate passes threshold within the figures below, and the rail's
own peak comes before the clamp conducts fully (`signoff sim
signoff/sevrail.toml cdm --corner tt,slow,fast --samples 0 -j 2
--at vdd=0,1.08,1.2,1.32`, *c*, on the compact layout; the row cdm_on and the own row cdm_on_rc
are in section 4).

| Corner | Supply | Gate past threshold | Rail's peak |
|---|---|---|---|
| tt, 27 C | unpowered | 128 ps | 1.93 V |
| tt, 27 C | 1.2 V | 112 ps | 2.87 V |
| tt, 27 C | 1.32 V | 112 ps | 2.99 V |
| slow, -40 C | unpowered | 144 ps | 2.02 V |
| slow, -40 C | 1.08 V | 124 ps | 2.82 V |
| slow, -40 C | 1.32 V | 124 ps | 3.06 V |
| fast, 105 C | unpowered | 110 ps | 1.83 V |
| fast, 105 C | 1.32 V | 97 ps | 2.92 V |

With wiring resistance the gate passes threshold in 150 ps unpowered and
128 ps powered at slow, and the powered rail peaks at 3.11 V at 1.32 V
(`signoff run signoff/sevrail_layout.toml` in `.ci/run` of commit 76adb84,
*rc*, with the rails strapped on TopMetal2). The rail's peak follows
the 3 V step through the rail's own capacitance before the clamp conducts,
so a powered rail adds its supply to it.

![CDM turn-on](cdm_turn_on.png)

### 5.3 TLP curve

The tlp_iv bench drives 100 ns pulses from a 50 ohm line into the powered
clamp and averages the rail and the current over 70 to 90 ns of each pulse
(`make tlp-iv`, *c*, on the compact layout, which read as on the former
one). The line is charged to 50 ohm times the level plus
3.3 V, so the 1 A level repeats the tlp bench's stress. The figures read
from the curve are given below.

| Corner | Supply | Rail at 1 A | Current at 3.3 V | R_on, 1 to 2.5 A |
|---|---|---|---|---|
| tt, 27 C | 1.2 V | 2.35 V | 2.14 A | 0.82 ohm |
| slow, -40 C | 1.08 V | 2.39 V | 2.02 A | 0.89 ohm |
| fast, 105 C | 1.32 V | 2.34 V | 2.15 A | 0.82 ohm |

The clamp carries at least 2.02 A at 3.3 V at every corner. The curve has
no snapback, because the kit's models have none.

![TLP I-V](tlp_iv.png)

### 5.4 Negative HBM

A -1.5 kV discharge drives VDD below VSS, and the current flows through the
clamp's drain to n-well junction and the well. Two limits of the kit's
models bound this figure. The hv MOS junction model turns forward current
linear above IMAX (2.45 mA a sg13_hv_pmos instance), so a netlist with the
clamp as one instance reads far too high; the extracted clamp has 600
instances and 600 such limits. The kit's Magic rules extract no n-well to
substrate diode, so no extracted netlist holds the well diode, which in
silicon carries much of the reverse current. The figure below is the
reverse rail on the extracted netlist, a device a finger, and is an upper
estimate for that reason.

| Corner | -40 C, unpowered | -40 C, 1.32 V | 105 C, unpowered | 105 C, 1.32 V |
|---|---|---|---|---|
| tt | -1.20 V | -1.17 V | -1.08 V | -1.05 V |
| slow | -1.20 V | -1.17 V | -1.08 V | -1.05 V |
| fast | -1.19 V | -1.17 V | -1.08 V | -1.05 V |

The rail goes at most 1.20 V below VSS (`signoff sim signoff/sevrail.toml
hbm_neg --corner tt,slow,fast --samples 0 -j 3 --at vdd=0,1.08,1.32
--at temp=-40,105`, *c*, the commands of `make sweeps`, on the compact
layout, which read as on the former one). The 600 finger
junctions share the discharge at about 1.5 mA each, under IMAX, so the
linearised junction model does not set this figure; the netlist with the
clamp as one instance read 4.4 to 6.0 V.

## 6. Power-up and the trigger map

While the supply ramps up, the clamp gate follows the rail through the
driver's pull-up and lags it, and the thyristor's anode and K lag the rail
too. The row ramp_quiet holds the peak supply current under 1 mA on ramps
of 1e5 and 1e6 V/s at every corner, at both supply ends and temperatures
(section 4). The transistor ramps are given below as the largest peak
supply current over supply and temperature at each corner, and how many of
the nine runs fired the clamp (peak over 1 mA; `make sweeps`, *c*, on the
compact layout).

| Rate (V/s) | tt peak | tt fired | slow peak | slow fired | fast peak | fast fired |
|---|---|---|---|---|---|---|
| 1e5 | 0.0099 mA | 0 of 9 | 0.0071 mA | 0 of 9 | 0.016 mA | 0 of 9 |
| 1e6 | 0.084 mA | 0 of 9 | 0.065 mA | 0 of 9 | 0.120 mA | 0 of 9 |
| 3e6 | 1.18 mA | 1 of 9 | 0.745 mA | 0 of 9 | 1.59 mA | 3 of 9 |
| 1e7 | 40.6 mA | 4 of 9 | 32.2 mA | 2 of 9 | 44.5 mA | 6 of 9 |
| 1e8 | 42.6 mA | 9 of 9 | 38.1 mA | 9 of 9 | 47.2 mA | 9 of 9 |
| 1e9 | 42.6 mA | 9 of 9 | 38.1 mA | 9 of 9 | 47.2 mA | 9 of 9 |

The clamp stays off up to 1e6 V/s, and from 1e8 V/s the supply current
passes 1 mA at every point.
The thyristor does not set on a ramp up to 5e7 V/s: over 189 ramps of 2e6
to 5e7 V/s at every corner, supply and temperature its state node G1 rose
to 0.47 V at most, and the same ramps with TRIG held at VSS drew the same
current (model note, section 3). Two other paths fire the clamp. From
3e6 V/s at 105 C, and from 5e6 or 1e7 V/s at lower temperatures, the gate
lags the rail by the clamp's threshold, and the clamp conducts 1 to 5 mA
below threshold. From about 1e7 to 2e7 V/s the thyristor's buffer reads
the lagging K as a set pair long enough for the driver to pull the gate
down, and the clamp draws 20 to 47 mA until K has caught up. At nine of the
27 points, all at -40 or 27 C, neither path fires below 5e7 V/s. At
slow and tt, -40 C, 1.08 V a ramp of 1e8 V/s draws 1.3 to 1.5 mA, about
the charging current of the rail's own capacitance, with TRIG at 0.70 to
0.74 V. Every ramp that fired released within 5 us of its end.

The model (section 11) treats each path as a first-order lag of the ramp
and gives the threshold as the lower of two rates: the one at which the
gate's lag reaches the clamp's V_SG at 1 mA, and the one at which TRIG
reaches V_set. The map below draws it against temperature for each
supply and corner, with the transistor ramps on it (`make model-map`,
model with the gate lag from the drawn clamp, *c*, and the other
parameters from schematic block runs; transistor points *c*).

On the rates of `make sweeps` the model predicts 161 of the 162 transistor
ramps, and the one it misses (fast, 105 C, 1.08 V, 3e6 V/s, 1.01 mA) lies
within a factor of 1.05 of its threshold. A finer grid of 2e6 to 5e7 V/s
with the same bench (model note, section 6) shows where it is weakest. At
nine points at -40 and 27 C, where the gate lag cannot reach the clamp's
threshold, the model fires from 1.6e7 to 2.5e7 V/s by the detector's law,
while the transistors stay quiet up to 5e7 V/s, so the model's threshold
is at least 2.0 to 3.1 times too low there. Between 1e7 and 2e7 V/s the
transistors also fire through the thyristor's buffer and hold path, which
the model does not carry. The map is a design aid, and the transistor
sweep is the figure for the clamp.

![Trigger map](trigger_map.png)

## 7. Test mode

Driving TM to the rail level pulls TRIG up through a 300 um PMOS, so a test
pulse exercises the kick and the set device as a stress does. The clamp
then sinks current from the supply while TM is high and until the
thyristor's hold ends, and releases. The thyristor's anode is fed from the
supply only while TRIG is high, so the hold runs down by its own charge
after TM falls, and the release does not depend on how stiff the supply
is. The plot shows a 2 us test pulse at tt, 1.32 V, with the supply behind
0.1 ohm (`make release-plot`, *c*, on the compact layout). The figures at that condition are
given below; the release is counted from TM's fall.

| Temperature | Sink current | Release | G1 during the pulse | TRIG after release |
|---|---|---|---|---|
| -40 C | 179.1 mA | 2.02 us | 1.29 V | 0.007 V |
| 27 C | 178.1 mA | 1.95 us | 1.29 V | 0.006 V |
| 105 C | 179.8 mA | 1.94 us | 1.28 V | 0.006 V |

The same run holds TM high for 5 us at -40 and 105 C (the row
test_long_pulse): the clamp sinks the same current through the whole pulse
and releases 2.02 and 1.94 us after TM falls. The rail stays within 18 mV
of 1.32 V behind 0.1 ohm while the clamp sinks. The release is counted
when the supply current falls below 10 uA and stays there.

Release holds for a supply behind 0.1 to 10 ohm. The rows, at every
corner and at 1.08 and 1.32 V, -40 and 105 C, give at most 2.17 us after
a test pulse and 3.35 us after a 1 A, 100 ns pulse behind 0.1 ohm, 1.93
and 3.60 us behind 10 ohm, and 3.22 us after a powered 1.5 kV HBM behind
0.1 ohm (section 4). Behind 1 ohm the schematic releases within 2.94 us
(design note on stiff-supply release). At 1.08 V behind 1 ohm the clamp
sinks 62.5 mA at tt (stretch row test_sink), and through a 5 us pulse
behind 0.1 ohm at least 50.8 mA at slow, -40 C, 1.08 V (own row
test_long_pulse_sink).

If the supply falls to 0 V during a test pulse and comes back at 1e5 V/s
with TM low, the clamp stays off on the way back: at most 0.223 mA of
supply current (own row cycle_while_set, fast, 105 C, 1.08 V).

![Release after a test pulse](release_test.png)

## 8. Leakage

The leak bench reads the supply current 1 ms after power-up, from a
transient, with TM floating. The plot gives it against temperature at each
corner's own supply (`make leak-plot` and `make sweeps`, *c*, on the
compact layout).

| Corner (supply) | -40 C | 0 C | 27 C | 50 C | 85 C | 105 C |
|---|---|---|---|---|---|---|
| tt (1.2 V) | 0.0017 nA | 0.037 nA | 0.43 nA | 2.6 nA | 29 nA | 100 nA |
| slow (1.08 V) | 0.0011 nA | 0.0085 nA | 0.12 nA | 0.81 nA | 11 nA | 40 nA |
| fast (1.32 V) | 0.0035 nA | 0.17 nA | 1.7 nA | 9.2 nA | 87 nA | 273 nA |

Nearly all of it is the clamp PMOS's subthreshold and junction current,
which rises by about a decade every 30 C.

![Leakage against temperature](leak_temp.png)

## 9. Layout and area

The clamp is drawn as four cells by layout/sevrail.py from the cell
netlists with the kit's PCells: the slice, the trigger, the sense cell for
the network, and the macro sevrail, which places the trigger once and the
slice four times. The
floor plan set each cell's budget before any device was drawn. The
outlines and areas are given below, from the drawn layout:
sevrail_slice.area_um2 of `signoff run signoff/sevrail_slice.toml` and
sevrail_trigger.area_um2 of `signoff run signoff/sevrail_trigger.toml`,
sevrail_sense.area_um2 of `signoff run signoff/sevrail_sense.toml` (each
SIGNOFF PASS), and sevrail.area_um2 of `signoff run
signoff/sevrail_layout.toml --only drc,lvs,pex,lef`, the figure that the
rows area, width and height of that configuration judge.

| Cell | Outline | Area | Budget |
|---|---|---|---|
| sevrail_slice | 77.16 um by 63.92 um | 4,932 um2 | at most 5,000 um2 |
| sevrail_trigger | 174.92 um by 70.08 um | 12,258 um2 | at most 14,000 um2 |
| sevrail_sense | 36.21 um by 16.94 um | 613 um2 | at most 1,500 um2 |
| sevrail | 174.92 um by 198.52 um | 34,725 um2 | at most 35,000 um2, each side at least 118.33 um |

A slice is one p+ ring on VSS along its outline, so that a mirrored
neighbour shares it. Inside the ring one n-well holds the clamp PMOS in
two rows of 18.75 um fingers, 76 and 84, which share one gate bar, and the
driver's hold inverter PMOS and pull-up switch at the lower row's spare
end. The rest of the driver lies in a band under the well: the kick's 20
fingers with C_G either side of it, and the hold pull-down, the hold
inverter's NMOS, C_H and R_U above the kick. GATE rises from the kick's
drains to the rows' gate bar on a spine at the middle of the slice. TRIG
and HOLD_N cross the whole slice on Metal3, so abutted slices join them.
The rails cross it as stripes on Metal5 and TopMetal1 (Metal4 over the
rows): a VSS stripe 10 um wide on each edge, shared with a mirrored
neighbour, and a VDD stripe 21.6 um wide either side of the spine.

The trigger keeps the shelves of the one-clamp drawing. A VDD shelf with
C_D and the VDD-bodied buffers lies over a capacitor band with C_W, C_T and
the resistors, and a logic shelf below holds the wells on the thyristor's
anode and well node apart from the VDD shelf's. A p+ ring on VSS runs on
its outline, the rails cross it in the stripes of two abutted slices, and
TM, TRIG and HOLD_N cross its whole width on Metal3.

The macro, 1.16 times as high as it is wide, places a mirrored pair of
slices above the trigger and another below it, so that each slice's driver
band faces the trigger. Neighbours in a pair share their side ring and VSS
stripe. TRIG and HOLD_N run on Metal4 from the trigger's tracks to each
slice's tracks. TopMetal2 straps both rails over the whole macro: a finger
over each of the seven rail stripes, tied to it by TopVia2 along its
length, joins a VDD bar along the lower edge or a VSS bar along the upper
edge, and the two bars are the macro's pins (section 10).

The sense cell is a p+ ring on VSS along its outline with one n-well on
VDD inside, which holds the detector's capacitor, the inverter's PMOS and
the pull-up in one row. R_S and the inverter's NMOS sit in the substrate
beside the well. TRIG runs across the cell on Metal3 and touches only the
pull-up's p+ drains, and the rails are TopMetal1 stripes at the same x as a
slice's left stripes, so a sense cell placed above or below a slice, left
edges aligned, continues them. The four cells pass the kit's DRC deck and
match their schematics in LVS (the runs above). No part of any N+ Activ
outside the n-wells lies farther than 14.85 um from a substrate tie (LU.b
asks for 20 um), which `make lu-b` measures on every part of the drawn
cells, because the kit's deck flags an N+ area only when none of it is in
reach. The slice's driver band holds two substrate ties of its own for
this, beside the outline ring (layout note, section 1.5).

Each slice's kick drives only its own 160 fingers. By hand, from the
geometry that `make layout` draws and the kit's Magic extraction values,
the gate lag from the kick to the farthest finger is about 8.5 ps at 27 C
and about 11 ps at 105 C, against a budget of 40 ps (layout note,
section 2). By hand the macro's rails take about 85 mV at 1 A with the
TopMetal2 straps, against about 0.58 V before them, when the left pair of
slices reached the pins only through the trigger's own wiring and the
right pair carried three quarters of the current (layout note, section 3).
The row function_rc judges the rails on the macro extracted with wiring
resistance (section 4).

![Layout](sevrail_layout.png)

## 10. Placement

The clamp is placed as the macro sevrail, of class BLOCK and 174.92 um by
198.52 um (SIZE in the LEF abstract build/lef/sevrail.lef, `make lef`),
together with its xschem symbol (xschem/sevrail.sym) and its Verilog black
box (cells/sevrail.v). The pins of the abstract are listed below, with
each shape measured from the macro's lower-left corner.

| Pin | Direction | Use | Layer | Shape |
|---|---|---|---|---|
| VDD | INOUT | POWER | TopMetal2 | a bar 10 um high along the lower edge, y = 0 to 10 um, and four fingers 20.58 um wide up to y = 185.52 um |
| VSS | INOUT | GROUND | TopMetal2 | a bar 10 um high along the upper edge, y = 188.52 to 198.52 um, and three fingers 9 to 17.5 um wide down to y = 13 um |
| TM | INPUT | SIGNAL | Metal3 | a track 0.6 um wide at y = 98.76 um, over the whole width |

Each finger lies over one of the seven rail stripes of Metal5 and
TopMetal1 (four on VDD, three on VSS) and is tied to it by TopVia2 along
its whole length, so each rail is strapped over the whole macro and met
at one edge.

The abstract obstructs the whole macro, 174.92 um by 198.52 um, on every
metal layer that the layout draws: Metal1 to Metal5, TopMetal1 and
TopMetal2. The layers are read from the GDS whenever the LEF is written.
No wire of the chip may cross the clamp on these layers, because a wire
over the rail stripes would couple to the discharge. The pins lie inside
the blockage: the VDD bar on the lower edge, the VSS bar on the upper
edge, and TM's track on the left and right edges.

The trigger, the slice and the sense cell have abstracts of their own,
written the same way (build/lef/sevrail_trigger.lef,
build/lef/sevrail_slice.lef and build/lef/sevrail_sense.lef, `make lef`),
with the same whole-cell obstruction on Metal1 to TopMetal1, and Verilog
black boxes (cells/sevrail_trigger.v, cells/sevrail_slice.v,
cells/sevrail_sense.v). Each is of class BLOCK. Their sizes and pins are given below, each shape
measured from the cell's lower-left corner.

| Cell | Size | Pin | Direction | Layer | Shape |
|---|---|---|---|---|---|
| sevrail_trigger | 174.92 um by 70.08 um | VDD | INOUT | TopMetal1 | a stripe 21.58 um wide at x = 23.55 um, over the whole height |
| | | VSS | INOUT | TopMetal1 | a stripe 10 um wide at x = 10.55 um, over the whole height |
| | | TM | INPUT | Metal3 | a track 0.6 um wide at y = 34.54 um, over the whole width |
| | | TRIG | OUTPUT | Metal3 | a track 1 um wide at y = 40.04 um, over the whole width |
| | | HOLD_N | OUTPUT | Metal3 | a track 0.6 um wide at y = 38.94 um, over the whole width |
| sevrail_slice | 77.16 um by 63.92 um | VDD | INOUT | TopMetal1 | a stripe 21.58 um wide at x = 13 um, over the whole height |
| | | VSS | INOUT | TopMetal1 | a stripe 10 um wide at x = 0, over the whole height |
| | | TRIG | INPUT | Metal3 | a track 0.6 um wide at y = 11.45 um, over the whole width |
| | | HOLD_N | INPUT | Metal3 | a track 0.6 um wide at y = 22.41 um, over the whole width |
| sevrail_sense | 36.21 um by 16.94 um | VDD | INOUT | TopMetal1 | a stripe 21.21 um wide at x = 13 um, over the whole height |
| | | VSS | INOUT | TopMetal1 | a stripe 10 um wide at x = 0, over the whole height |
| | | TRIG | OUTPUT | Metal3 | a track 1 um wide at y = 13.47 um, over the whole width |

The clamp is placed beside the VDD and VSS pad pair of the supply that it
protects, and both rails are run from the pads to the clamp's pins on
short, wide buses. The VDD bus meets the VDD bar along the macro's lower
edge and the VSS bus the VSS bar along its upper edge, both on TopMetal2.
TM is reached on Metal3 at either side edge. The
discharge flows out through the VDD bus and back through the VSS bus, so
the pads see the clamp's rail plus the drop on both buses.

The largest resistance of each rail's bus, pad to clamp, at which the peak
rail still meets the 3.3 V of hbm_peak is given below. It was measured on
the former one-clamp compact drawing (the tree at commit 2f1ac7e), and it
has not been rerun on the macro of a trigger and four slices. It comes
from the bisection of `make rbus`, the hbm bench with the resistance rbus
in each rail, on that drawing extracted with wiring resistance (*rc*), to
within 0.02 ohm (design note on the bus resistance).

| Corner | Supply | Peak with no bus | Largest bus, each rail | Peak there |
|---|---|---|---|---|
| slow, -40 C | 1.32 V | 2.88 V | 0.484 ohm | 3.29 V |
| tt, 27 C | unpowered | 2.37 V | 0.500 ohm | 3.28 V |
| tt, 27 C | 1.2 V | 2.65 V | 0.500 ohm | 3.28 V |

On that drawing each rail's bus had to stay below 0.48 ohm, the limit at
slow, -40 C, 1.32 V. Above about 0.25 ohm the peak rose by 1.82 V for
every ohm in each bus, because about 0.91 A of the discharge flows through
both. The fast corner and 105 C were not run with a bus. Where the pads
lie farther from one clamp than such a bus allows, the slices are spread
along the ring instead (section 12).

## 11. Model

model/ holds a Python model of the clamp (model/sevrail_model.py) that
integrates the equations below in time.

| Part | Equation |
|---|---|
| rail | C_R(V) dV/dt = i_HBM + I_S - I_C(V - V_G), with I_S = max(V_DD - V, 0) / R_S the supply, which cannot sink |
| detector | dV_T/dt = a(V) dV/dt - V_T / tau_D |
| gate | dV_G/dt = k(V) dV/dt - I_K(V_T, V_G) / C_G |
| HBM network | L di/dt = V_S(t) - V_C - R i - V_D(i) - V, C dV_C/dt = i |
| hold | t_hold = tau_T ln(V_T0 / V_off), from the moment TRIG falls back through the feed's level V_F after the set, V_T0 the rail at that moment |
| power-up ramp, detector | TRIG = tau_D r (1 - e^(-t/tau_D)) reaches V_set |
| power-up ramp, gate lag | V - V_G = b tau_G r (1 - e^(-t/tau_G)) reaches V_on, the clamp's V_SG at 1 mA |

On a ramp of rate r to vdd both lags are largest at the ramp's top,
t = vdd / r, and the model's threshold is the lower of the two paths'
rates. The gate lag sets it wherever the clamp fires below 1e7 V/s
(section 6).

Every parameter comes from a block run at the corner, in the command bench
model of signoff/sevrail.toml: the clamp's I(V) with GATE at VSS
(I_C, V_0 and R_on), the driver's sink current over TRIG and GATE with
HOLD_N idle and held (I_K, GATE from -1 to 3 V), the gate's charge (C_G),
the detector's step response (tau_D), the set level on a slow TRIG ramp
(V_set), the feed's closing level on a falling TRIG (V_F), and the hold
from four anode voltages read once the feed has closed (tau_T and V_off).
The rail's capacitance C_R and its couplings k and a to GATE and TRIG are
read from a small-signal run of the whole drawn clamp at 100 MHz, with the
thyristor started in its reset state. The bench then runs the transistor
HBM at the same corner, unpowered and at the corner's supply, and prints
the model's error on the peak and on the on-time. The ramp's gate lag b
and tau_G come from the gate's lag behind the rail at the top of 2e6 and
3e6 V/s ramps on the whole drawn clamp, and V_on from the clamp's I(V).
The bench prints the ramp threshold at its corner, and `make model-map`
at every point of the map.

The fitted parameters at each corner are given below (`signoff run
signoff/sevrail.toml`, bench model, model with parameters from schematic
block runs and from the rail and gate lag of the drawn trigger and
slices). The clamp, driver and gate-charge decks hold one slice, and the
bench scales the clamp's current, the driver's sink current and C_G by the
four slices that cells/sevrail.spice places; the figures below are the
whole clamp's.

| Parameter | tt | slow | fast |
|---|---|---|---|
| tau_D | 45.3 ns | 62.6 ns | 29.8 ns |
| V_set | 0.678 V | 0.752 V | 0.587 V |
| V_F | 0.838 V | 0.846 V | 0.830 V |
| tau_T | 1727 ns | 2072 ns | 1241 ns |
| V_off | 0.80 V | 0.83 V | 0.72 V |
| hold fit error, four anode voltages | within 1.4 % | within 1.8 % | within 0.1 % |
| C_G, gate node | 31.7 pF | 27.6 pF | 35.9 pF |
| clamp V_0, R_on (0.5 to 1 A) | 1.26 V, 1.08 ohm | 1.32 V, 1.06 ohm | 1.19 V, 1.14 ohm |
| clamp at 1 A, GATE on VSS | 2.33 V | 2.37 V | 2.32 V |
| gate lag b, tau_G | 0.52, 804 ns | 0.45, 4697 ns | 0.57, 402 ns |
| V_on, clamp at 1 mA | 0.598 V | 0.733 V | 0.436 V |
| ramp threshold at the corner's supply | 1.92e7 V/s (gate lag) | 2.23e7 V/s (detector) | 2.71e6 V/s (gate lag) |

The model's HBM against the transistors' (*c*) is given below. The rows
model_vpeak (at most 10 %) and model_on_time (own row, at most 10 %) take
the worse of the two supplies at each corner.

| Corner | Supply | Model peak | Transistor peak | Error | Model on-time | Transistor on-time | Error |
|---|---|---|---|---|---|---|---|
| tt, 27 C | unpowered | 2.248 V | 2.249 V | 0.04 % | 889 ns | 889 ns | 0.02 % |
| tt, 27 C | 1.2 V | 2.579 V | 2.608 V | 1.1 % | 1773 ns | 1791 ns | -1.0 % |
| slow, -40 C | unpowered | 2.287 V | 2.287 V | 0.03 % | 889 ns | 888 ns | 0.08 % |
| slow, -40 C | 1.08 V | 2.570 V | 2.588 V | 0.7 % | 2127 ns | 2272 ns | -6.4 % |
| fast, 105 C | unpowered | 2.229 V | 2.230 V | 0.04 % | 890 ns | 891 ns | -0.11 % |
| fast, 105 C | 1.32 V | 2.580 V | 2.630 V | 1.9 % | 1455 ns | 1372 ns | 6.0 % |

The unpowered on-time ends when the decaying rail falls back under the
clamp's threshold, which the model follows with its gate held near VSS by
the hold pull-down. The powered on-time ends with the thyristor's reset,
from the anode that the feed leaves when TRIG falls through V_F. The log
law then fits the timer within 2.5 % at every corner. The clamp's
on-resistance from the block run (about 1.1 ohm between 0.5 and 1 A) is
higher than the TLP curve's 0.82 to 0.89 ohm between 1 and 2.5 A, because
the clamp's current still rises faster than linearly at 1 A. With the
planted fault tests/faults/kick_gate_grounded.patch, every slice's kick
gate on VSS, the model's own peak rises to 4.11 V at tt and 4.21 V at slow,
and the own row model_hbm_peak fails (the fault check of `.ci/run`).

## 12. Distributed use

A chip's core supply enters through several VDD and VSS pad pairs, joined
by the core power ring. The compact macro protects the pads within the bus
resistance of section 10. Where the clamp must be spread along the ring,
the trigger is placed once and the slices beside the other supply pads,
and TRIG and HOLD_N are routed from the trigger to every slice, as in a
distributed rail clamp network ("Boosted and distributed rail clamp
networks for ESD protection in advanced CMOS technologies", EOS/ESD
Symposium 2003). The cells are listed below with their pins (section 2)
and their sizes (section 10).

| Cell | Placed | Size | Pins |
|---|---|---|---|
| sevrail_trigger | once, beside a supply pad pair | 174.92 um by 70.08 um | VDD VSS TM TRIG HOLD_N |
| sevrail_slice | four times, one beside each supply pad pair | 77.16 um by 63.92 um | VDD VSS TRIG HOLD_N |
| sevrail_sense | beside every slice that does not abut the trigger, on that slice's rails and TRIG | 36.21 um by 16.94 um | VDD VSS TRIG |

The runs below use the network bench. It places the trigger beside
slice 1 at the first supply pad pair and three more slices along the ring,
one beside each further pad pair, with slice 4 the far slice, three
segments from the trigger, and a sense cell beside slices 2, 3 and 4. The 1.5 kV HBM and the CDM step
enter at the far slice's pads, and the supply enters at the trigger's pad
pair behind 10 ohm unless stated. The elements between neighbouring slices
are listed below.

| Element, each segment | Value at 27 C | Modelled in the bench as |
|---|---|---|
| VDD ring | R_seg = 0.25 ohm | resistor |
| VSS ring | R_seg = 0.25 ohm | resistor |
| TRIG line | 44 ohm and 0.106 pF (1 mm of 2 um Metal2 over field) | four pi sections, the capacitance to the VSS of each end |
| HOLD_N line | 44 ohm and 0.106 pF (1 mm of 2 um Metal2 over field) | four pi sections, the capacitance to the VSS of each end |

Every ring and line resistance follows metal's temperature coefficient,
1.28 times the 27 C value at 105 C and 0.76 times at -40 C. The metal
values stay at the kit's nominal values at every corner.

A sense cell is placed beside every slice that does not abut the trigger,
on that slice's VDD and VSS and on TRIG. On a powered chip the trigger's
own pad pair usually carries the board's decoupling, so a zap at a far pad
barely moves the trigger's rail and its detector does not fire. The sense
cell then lifts TRIG from its own rail, the trigger's thyristor sets, and
HOLD_N holds every slice (section 12.7). TRIG is a wired-OR line: the
trigger's detector and every sense cell pull it up, and the trigger's R_D
pulls it down. The compact macro needs no sense cell, because its slices
abut the trigger.

### 12.1 Slices on one trigger

One trigger drives four slices. With four slices and their sense cells on
0.25 ohm segments, every row of the network is met on the trigger, slices
and sense cells extracted with wiring resistance (*rc*, `signoff run
signoff/sevrail_network.toml` in `.ci/run` of commit 76adb84). The rows
read the far slice's own gate against its own rails, and the far pad as
V(VDD) - V(VSS) at the far slice. The power-up row network_ramp_quiet is
given in section 12.6 and the decoupled rows in section 12.7.

| Row | Limit | Worst, *rc* |
|---|---|---|
| network_hbm_peak, far pad under the far 1.5 kV HBM | at most 3.3 V | 3.005 V (slow, unpowered, 105 C) |
| network_kick_gate, far gate 5 ns into the far HBM | at most 0.6 V | 0.043 V (slow, 1.32 V, 105 C) |
| network_hold_margin, far gate margin less V_tp at 600 ns | at least 0 V | 0.151 V (fast, unpowered, -40 C) |
| network_cdm_on, far gate past threshold after the far CDM step | at most 500 ps | 149 ps (slow, unpowered) |
| network_release_stiff, release after a powered far HBM behind 0.1 ohm | at most 5 us | 2.75 us (slow) |

Eight slices on one trigger, with a sense cell beside each from the second
on, were run as a record that places the far slice seven segments from the
trigger, with the same segments, stresses and supply. Its figures are
compared below with the four-slice record, each the worst over the three
corners, 0, 1.08 and 1.32 V, -40 and 105 C (`make network`, *rc*).

| Figure | Four slices | Eight slices | Eight, where |
|---|---|---|---|
| Far pad peak | 3.005 V | 3.081 V | slow, 1.32 V, 105 C |
| Far gate 5 ns into the stress | 0.043 V | 0.036 V | fast, unpowered, 105 C |
| TRIG at the trigger against its VSS, lowest | 1.931 V | 1.299 V | fast, unpowered, 105 C |
| TRIG lag from the trigger to the far kick, at 0.5 V | 88 ps | 299 ps | fast, 1.32 V, 105 C |
| Far gate margin less V_tp at 600 ns | 0.151 V | 0.095 V | fast, unpowered, -40 C |
| Hold | 891 ns | 653 ns | fast, unpowered, 105 C |
| Release | 3.09 us | 2.93 us | slow, 1.32 V, -40 C |
| TRIG after the reset | 0.093 V | 0.104 V | fast, 1.32 V, -40 C |

With sense cells eight slices meet the far pad's and the far kick's
figures, because each far kick is driven from its own sense cell. What the
trigger's capacitors set gets worse: eight slices' kicks and bus load C_D,
TRIG at the trigger stands a third lower, the unpowered hold falls to
653 ns (600 ns on the schematic), TRIG after the reset exceeds 0.1 V, and
the far gate falls twice at fast, 105 C, 1.32 V. One trigger is therefore
rated for four slices, with the trigger's pad decoupled or not. With the
pad decoupled behind 0.3 ohm, eight slices keep a margin of 0.242 V at
600 ns and a hold of at least 646 ns (section 12.7, *rc*), so a decoupled
trigger pad does not change the rating.

### 12.2 Ring resistance

The largest R_seg, at 27 C, at which the far HBM still meets the 3.3 V of
network_hbm_peak is given below. It comes from the bisection in `make
network` on the network_hold bench, to within 0.02 ohm, on the network with
its sense cells.

| Corner | Temperature | Supply | Largest R_seg met, schematic | Far pad there |
|---|---|---|---|---|
| slow | -40 C | 1.32 V | 1.688 ohm | 3.298 V |
| slow | 105 C | 1.32 V | 0.555 ohm | 3.295 V |
| tt | 27 C | 1.2 V | 1.484 ohm | 3.295 V |

The binding case is slow, 105 C, 1.32 V. Before the sense cells, the same
bisection on the cells extracted with wiring resistance gave 0.377 ohm
there, 0.16 ohm under its schematic figure. The ring is rated at 0.25 ohm
a segment in each rail at 27 C, where network_hbm_peak reads 3.005 V
(section 12.1) and every row of the network is met on the extracted
cells.

### 12.3 Routing TRIG and HOLD_N

The runs cover each line as 2 um Metal2 over field, 1 mm between
neighbouring slices and three segments from the trigger to the far slice,
about 132 ohm and 0.32 pF in all at 27 C. Over the conditions of
network_hbm_peak the far kick sees at least 2.212 V of TRIG against its
own VSS, most of it from the far sense cell, and TRIG at the trigger
reaches 0.5 V at most 88 ps before it does at the far kick (four-slice
record of `make network`, *rc*). The far discharge returns through the far
VSS pad, so the far slice's VSS is the lowest point of the VSS ring, and
TRIG, read against it, does not lose the drop of the three segments.

Each line should therefore stay within what the runs cover, which is at
most the 44 ohm and 0.106 pF at 27 C of 1 mm of 2 um Metal2 between
neighbouring slices and at most three such segments from the trigger. A
route beyond that has not been run. The HOLD_N line of the runs is
already long enough to fire the clamp on a fast power-up ramp without
C_HN (section 12.6). The cells' TRIG and HOLD_N pins are Metal3 tracks
that reach the cells' side edges (section 10), so each line leaves and
enters a cell there, and a sense cell's TRIG track joins the line beside
its slice.

The bench couples neither line to the other or to any other net. As advice
that no run covers, TRIG and HOLD_N should be kept away from switching
signals, with a VSS line beside or under them where they must run close to
such a signal, because an edge coupled onto TRIG kicks every slice and can
set the thyristor on a powered rail.

### 12.4 Supply pad position

The supply pad pair need not carry a slice of its own. The record with the
supply pad pair in the middle of the segment between slices 2 and 3, and
the trigger still at the end of the line, agrees with the four-slice
record within 3 mV and 0.011 us. The far pad reads 3.005 V at worst, the
far gate margin at 600 ns 0.151 V and the release 3.10 us (`make network`,
*rc*, supply behind 10 ohm). Behind 10 ohm the supply carries little of
the discharge, so its place along the ring does not matter to the far
zap. No other position was run with the supply between slices, and the
decoupled supply only at the trigger's pad (section 12.7).

### 12.5 Test mode through the network

TM is a pin of the trigger alone. A 2 us pulse at the supply level through
50 ohm, at the trigger, fires every slice through TRIG. The figures below
are the least and the greatest over every corner, 1.08 and 1.32 V, -40 and
105 C, with the supply behind 10 and 0.1 ohm, 24 runs (`make network`,
*rc*).

| Figure | Least | Greatest |
|---|---|---|
| Sink current before TM falls | 15.90 mA (slow, 1.08 V, -40 C, 10 ohm) | 185.2 mA (fast, 1.32 V, -40 C, 0.1 ohm) |
| Far slice's share of it | 3.80 mA | 40.5 mA |
| Far gate margin over V_tp before TM falls | 0.138 V (slow, 1.08 V, -40 C, 10 ohm) | 0.658 V (fast, 1.32 V, 105 C, 0.1 ohm) |
| Release, supply current below 10 uA | 1.26 us (fast, 1.08 V, 105 C, 10 ohm) | 2.16 us (slow, 1.32 V, -40 C, 0.1 ohm) |
| Release, far slice's current below 10 uA | 0.94 us (fast, 1.08 V, -40 C, 10 ohm) | 1.83 us (slow, 1.32 V, 105 C, 0.1 ohm) |

The far slice carries 21 to 24 % of the sink current, about its quarter,
and its gate falls once in each run. The sense cells take no part in test
mode.

### 12.6 Power-up ramp

The row network_ramp_quiet applies ramp_quiet (section 6) to the network.
It ramps the supply from 0 to vdd at the trigger's end behind 10 ohm, at
1e5 and 1e6 V/s, 1.08 and 1.32 V, -40 and 105 C and every corner, and
holds the peak supply current under 1 mA. It is met at every point, at
most 0.278 mA at fast, 105 C, 1.08 V, 1e6 V/s (`signoff run
signoff/sevrail_network.toml` in `.ci/run` of commit 76adb84, *rc*).

While the rail is below about 1 V the thyristor's anode is still empty,
its buffer reads the pair as set, and neither of its output transistors
drives HOLD_N. The trigger's start-up capacitor C_HN (20 um by 2 um of hv
PMOS from HOLD_N to VDD) couples HOLD_N up with the rail meanwhile, so
that the slices' hold paths stay off. Without it the HOLD_N line's
capacitance to VSS held HOLD_N low, and the network drew up to 15.5 mA at
slow, -40 C, 1.32 V, 1e6 V/s (design note on the network, section 5).
A sense cell's detector ignores the ramp as the trigger's does. A HOLD_N
line longer than the three 1 mm segments of the runs has not been run on
the ramp, and no rate between 1e5 and 1e6 V/s.

### 12.7 Trigger's pad decoupled

With the trigger's pad pair held at vdd behind 0.1 to 1 ohm by a supply
that sinks as well as sources, a far 1.5 kV HBM moves the trigger's rail
by only 0.1 to 0.7 V. Without sense cells TRIG at the trigger then peaked
at 0.18 to 0.45 V, the thyristor never set, and the far slices let go
before 600 ns: the far gate's margin less V_tp at 600 ns read -0.854 V at
slow, -40 C, 1.08 V behind 0.3 ohm (*rc*, design note on the network,
section 6.1). With the sense cells the rows below are met at every corner,
1.08 and 1.32 V, -40 and 105 C, behind 0.1 and 1 ohm (`signoff run
signoff/sevrail_network.toml` in `.ci/run` of commit 76adb84, *rc*).

| Row | Limit | Worst, *rc* |
|---|---|---|
| network_decap_hold_margin, far gate margin less V_tp at 600 ns | at least 0 V | 0.276 V (slow, -40 C, 1.08 V, 1 ohm) |
| network_decap_peak, far pad | at most 3.3 V | 2.705 V (slow, 105 C, 1.32 V, 1 ohm) |

TRIG at the trigger peaks at 1.315 V or more and G1 at 1.096 V or more in
every run. The trigger's rail barely moves, so the thyristor's anode
starts near vdd, and the hold is the shortest that the timer gives. The
decoupled hold is given below, from the stress's start to the thyristor's
reset, each the shortest over the conditions named (`make network` and
`make crossings`, runs of 3 us past the stress, *rc*).

| Supply at the trigger | Corners or crossings | Shortest hold | Where | Least margin at 600 ns |
|---|---|---|---|---|
| behind 0.1 ohm | tt, slow, fast | 654 ns | fast, 105 C, 1.08 V | 0.295 V |
| behind 0.3 ohm | tt, slow, fast | 693 ns | fast, 105 C, 1.08 V | 0.290 V |
| behind 1 ohm | tt, slow, fast | 787 ns | fast, 105 C, 1.08 V | 0.276 V |
| behind 0.1 and 1 ohm | ss devices with bcs passives | 458 ns | 105 C, 1.08 V, 0.1 ohm | 0.276 V |
| behind 0.1 and 1 ohm | ff devices with bcs or wcs passives | 654 ns | ff, bcs, 105 C, 1.08 V, 0.1 ohm | 0.350 V |
| behind 0.3 ohm, eight slices | tt, slow, fast | 646 ns | fast, 105 C, 1.08 V | 0.242 V |

At ss devices with bcs passives the decoupled hold, 458 ns, is shorter
than the 600 ns that the specification asks of a discharge. The far gate
still holds 0.437 V of margin at 600 ns there, because the gate rises
slowly through R_U after the reset, so every slice conducts through the
600 ns.
