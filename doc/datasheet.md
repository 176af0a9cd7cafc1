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
last `signoff run` of both configurations on this tree (signoff 1.6c,
2026-12-25).

## 1. Description

The clamp consists of four blocks, shown below.

```
 VDD ──┬─────────────────┬───────────────────┬──────────────────┐
       │                 │                   │                  │ source, n-well
  ┌────┴─────┐ TRIG  ┌───┴──────────┐ HOLD_N ┌┴─────────┐  GATE ┌┴────────────┐
  │ detect   ├───┬──►│ thyristor    ├───────►│ driver   ├──────►│ clamp PMOS  │
  │ rhigh +  │   │   │ set, timer,  │        │ kick on  │       │ 600 fingers │
  │ MOS cap  │   │TM►│ TM pulls     │   ┌───►│ TRIG     │       │ of 20 um    │
  └────┬─────┘   │   │ TRIG up      │   │    └┬─────────┘       └┬────────────┘
       │         │   └───┬──────────┘   │     │                  │
       │         └──────────────────────┘     │                  │ drain
 VSS ──┴─────────────────┴────────────────────┴──────────────────┘
```

The blocks and their main devices are listed below.

| Block | Contents |
|---|---|
| detector | hv PMOS capacitor C_D (about 10 pF) from VDD to TRIG, rhigh R_D (about 3.6 kohm) to VSS |
| thyristor | anode feed gated by the set state and TRIG, recharge feed, timing capacitor C_T (about 5.2 pF), SCR pair with R_P and R_K, set device on TRIG, buffer to HOLD_N, TM input that pulls TRIG up |
| driver | 800 um kick NMOS on TRIG, gate coupling capacitor C_G (about 17.6 pF), hold pull-down from HOLD_N, start-up capacitor C_H, pull-up through a switch and rhigh R_U |
| clamp | sg13_hv_pmos, 12 mm at L = 0.5 um in 600 fingers, drain on VSS |

In normal operation the clamp gate sits at VDD and the clamp draws only
its leakage. An ESD edge turns the clamp on within a few hundred
picoseconds through the kick. The thyristor's timing capacitor then holds
HOLD_N low, and the driver keeps the gate at VSS until the capacitor has
discharged to the thyristor's holding level. The pull-up then lifts the
gate over several hundred nanoseconds, so a powered rail steps back slowly
and TRIG stays below the set level.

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
temperature and mismatch sample that the row runs. The first table comes
from `signoff run signoff/sevrail_layout.toml` (verdict SIGNOFF PASS), which
judges the rows whose figures depend on wiring resistance on the *rc*
netlist.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| hbm_peak, peak rail, 1.5 kV HBM | at most 3.3 V | 2.88 V | slow, -40 C, 1.32 V | rc |
| cdm_on_rc (own row), gate past threshold after the CDM step | at most 500 ps | 157 ps | slow, unpowered | rc |
| function_rc (own row), rail at 1 A, 100 ns | at most 3.3 V | 2.77 V | slow, 105 C, 1.32 V | rc |

The second table comes from `signoff run signoff/sevrail.toml` (verdict
SIGNOFF PASS), which judges every row on the *c* netlist. The model rows
compare the model, whose parameters come from schematic block runs, with
the transistor HBM on the *c* netlist.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| leak_typ, leakage at 1.2 V, 27 C | at most 50 nA | 0.428 nA | tt | c |
| leak_typ_stretch (stretch) | at most 5 nA | 0.428 nA | tt | c |
| leak_fast_hot, leakage at 1.32 V, 105 C | at most 10000 nA | 273 nA | fast | c |
| hbm_peak, peak rail, 1.5 kV HBM | at most 3.3 V | 2.84 V | slow, 105 C, 1.32 V | c |
| hbm_hold, clamp on-time, 1.5 kV HBM | at least 600 ns | 888 ns | fast, -40 C, unpowered | c |
| hold_mismatch, 16 samples | at least 600 ns | 1801 ns | tt, 27 C, 1.2 V | c |
| cdm_on, gate past threshold after the CDM step | at most 500 ps | 144 ps | slow, unpowered | c |
| ramp_quiet, 1e5 and 1e6 V/s power-up ramps | at most 1 mA | 0.120 mA | fast, 105 C, 1.08 V, 1e6 V/s | c |
| ramp_mismatch, 16 samples | at most 1 mA | 0.0462 mA | tt, 1.32 V, 1e6 V/s | c |
| dip_quiet (own row), dip to 0.4 V and back at 1e6 V/s | at most 1 mA | 0.0482 mA | fast, 105 C, 1.32 V | c |
| cycle_while_set (own row), supply current on the ramp back after a power cycle during a test pulse, behind 0.1 ohm | at most 1 mA | 0.223 mA | fast, 105 C, 1.08 V | c |
| release_stress, after 1 A, 100 ns, behind 10 ohm | at most 5 us | 3.60 us | slow, -40 C, 1.32 V | c |
| release_stiff_stress (own row), after 1 A, 100 ns, behind 0.1 ohm | at most 5 us | 3.35 us | slow, -40 C, 1.08 V | c |
| release_stiff_hbm (own row), after a powered 1.5 kV HBM, behind 0.1 ohm | at most 5 us | 3.22 us | slow, -40 C, 1.32 V | c |
| release_mismatch, 16 samples, behind 10 ohm | at most 5 us | 2.96 us | tt, 27 C, 1.32 V | c |
| release_test, after a test pulse, behind 10 ohm | at most 5 us | 1.93 us | slow, -40 C, 1.32 V | c |
| release_stiff_test (own row), after a test pulse, behind 0.1 ohm | at most 5 us | 2.17 us | slow, -40 C, 1.32 V | c |
| test_long_pulse (own row), after the fall of a 5 us test pulse, behind 0.1 ohm | at most 5 us | 2.17 us | slow, -40 C, 1.32 V | c |
| test_long_pulse_sink (own row), least sink through a 5 us test pulse, behind 0.1 ohm | at least 20 mA | 50.8 mA | slow, -40 C, 1.08 V | c |
| release_trig_stress (own row), TRIG after release | at most 0.1 V | 0.0942 V | fast, -40 C, 1.32 V, 10 ohm | c |
| release_trig_test (own row), TRIG after release | at most 0.1 V | 0.0944 V | fast, -40 C, 1.32 V, 10 ohm | c |
| gate_falls_stress, gate_falls_test (own rows) | exactly 1 | 1 | every run | c |
| test_sets_thyristor (own row), G1 during a test pulse | at least 0.5 V | 0.791 V | fast, 105 C, 1.08 V | c |
| test_sink (stretch), sink at 1.08 V behind 1 ohm | at least 20 mA | 62.5 mA | tt | c |
| function_tt, rail at 1 A, 100 ns | at most 3.3 V | 2.35 V | tt | c |
| function, rail at 1 A, 100 ns | at most 3.3 V | 2.65 V | slow, 105 C, 1.32 V | c |
| model_vpeak, model's HBM peak against the transistors' | at most 10 % | 2.1 % | fast, 1.32 V | model against c |
| model_hbm_peak (own row), model's HBM peak | at most 3.3 V | 2.58 V | tt, 1.2 V | model |
| model_on_time (own row), model's HBM on-time against the transistors' | at most 10 % | 5.6 % | slow, 1.08 V | model against c |

The turn-on and 1 A figures read lower without wiring resistance, so the
*rc* figures of the first table bind where a row stands in both. The
rows hold at the three corner crossings too (`make crossings` on the
compact layout, *c*): the worst are hbm_peak 2.84 V at ss devices with bcs
passives, 105 C, 1.32 V, hbm_hold 888 ns unpowered at -40 C,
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

With wiring resistance the gate passes threshold in 157 ps unpowered and
136 ps powered at slow, and the powered rail peaks at 3.18 V at 1.32 V
(`signoff run signoff/sevrail_layout.toml`, *rc*). The rail's peak follows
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

The clamp is drawn as the cell sevrail by layout/sevrail.py from the cell
netlists with the kit's PCells. The PMOS array is three rows of 200 fingers
in one n-well with an n+ ring on VDD and a p+ ring on VSS. Its rails come
down over the rows as eight stripes on Metal4 to TopMetal1, which end on
TopMetal1 in a comb for each rail, and its gate spine runs down the middle.
Below the array, the capacitors C_G, C_T and C_W and the kick lie in one
band under the Metal3 tracks, and the other devices stand on two shelves in
shared rings, one for each body potential, so the thyristor's PMOS on VDD,
on its well node and on its anode keep their wells apart. It passes the
kit's DRC deck and LVS (`signoff run signoff/sevrail_layout.toml`).

The drawn clamp measures 199.5 um by 165.5 um (the LEF abstract from
`make lef`), an aspect ratio of 1.21, and its area is sevrail.area_um2 =
33,013 um2 (`signoff run signoff/sevrail_layout.toml`, rows area, width
and height). The clamp array with its rings takes about 13,600 um2 of that.
By hand, from the drawn geometry, the gate lag from the kick to the farthest
finger is about 21 ps at 27 C and 27 ps at 105 C, inside its 40 ps budget,
and the rails drop about 45 mV at 1 A (layout note).

![Layout](sevrail_layout.png)

## 10. Placement

The clamp is placed as the macro sevrail, of class BLOCK and 199.5 um by
165.48 um (SIZE in the LEF abstract build/lef/sevrail.lef, `make lef`),
together with its xschem symbol (xschem/sevrail.sym) and its Verilog black
box (cells/sevrail.v). The pins of the abstract are listed below, with
each shape's lower-left corner measured from the macro's lower-left
corner.

| Pin | Direction | Use | Layer | Shapes |
|---|---|---|---|---|
| VDD | INOUT | POWER | TopMetal1 | a comb: its bar, 176.3 um by 13.78 um, at (4.6, 151.2) um along the top edge, and four stripes 18 um wide down to 17.74 um |
| VSS | INOUT | GROUND | TopMetal1 | a comb: its bar, 176.3 um by 15.24 um, at (4.6, 0.5) um along the bottom edge, and four stripes 18 um wide up to 149.2 um |
| TM | INPUT | SIGNAL | Metal3 | one track, 166.62 um by 0.6 um, at (0, 32.74) um from the left edge |

The abstract obstructs the whole macro, 199.5 um by 165.48 um, on every
metal layer that the layout draws: Metal1, Metal2, Metal3, Metal4, Metal5
and TopMetal1. The layers are read from the GDS whenever the LEF is
written. No wire of the chip may cross the clamp on these layers, because
a wire over the rail combs would couple to the discharge. TopMetal2 is not
drawn and carries no obstruction. The pins lie inside the blockage: the
VDD comb's bar along the top edge, the VSS comb's bar along the bottom
edge, and TM where its track meets the left edge.

The clamp is placed beside the VDD and VSS pad pair of the supply that it
protects, and both rails are run from the pads to the clamp's pins on
short, wide buses. A bus meets its comb's bar along the bar's edge on
TopMetal1, or from above on TopMetal2 through TopVia2, which the blockage
leaves free; TM is reached on Metal3 at the left edge. The discharge flows out through the VDD bus and back
through the VSS bus, so the pads see the clamp's rail plus the drop on
both buses. The largest resistance of each rail's bus, pad to clamp, at
which the peak rail still meets the 3.3 V of hbm_peak is given below. It
comes from the bisection of `make rbus`, the hbm bench with the
resistance rbus in each rail, on the drawn clamp extracted with wiring
resistance (*rc*, tree at commit 2f1ac7e), to within 0.02 ohm (design
note on the bus resistance).

| Corner | Supply | Peak with no bus | Largest bus, each rail | Peak there |
|---|---|---|---|---|
| slow, -40 C | 1.32 V | 2.88 V | 0.484 ohm | 3.29 V |
| tt, 27 C | unpowered | 2.37 V | 0.500 ohm | 3.28 V |
| tt, 27 C | 1.2 V | 2.65 V | 0.500 ohm | 3.28 V |

Each rail's bus must stay below 0.48 ohm, the limit at slow, -40 C,
1.32 V. Above about 0.25 ohm the peak rises by 1.82 V for every ohm in
each bus, because about 0.91 A of the discharge flows through both. The
fast corner and 105 C were not run with a bus.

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
block runs and from the drawn clamp's rail and gate lag).

| Parameter | tt | slow | fast |
|---|---|---|---|
| tau_D | 44.9 ns | 62.0 ns | 29.5 ns |
| V_set | 0.676 V | 0.750 V | 0.587 V |
| V_F | 0.838 V | 0.846 V | 0.830 V |
| tau_T | 1749 ns | 2126 ns | 1242 ns |
| V_off | 0.80 V | 0.84 V | 0.73 V |
| hold fit error, four anode voltages | within 1.1 % | within 2.5 % | within 0.1 % |
| C_G, gate node | 31.2 pF | 27.2 pF | 35.4 pF |
| clamp V_0, R_on (0.5 to 1 A) | 1.26 V, 1.09 ohm | 1.32 V, 1.06 ohm | 1.19 V, 1.14 ohm |
| clamp at 1 A, GATE on VSS | 2.33 V | 2.37 V | 2.32 V |
| gate lag b, tau_G | 0.52, 834 ns | 0.44, 5115 ns | 0.56, 418 ns |
| V_on, clamp at 1 mA | 0.598 V | 0.733 V | 0.436 V |
| ramp threshold at the corner's supply | 1.79e7 V/s (gate lag) | 2.23e7 V/s (detector) | 2.69e6 V/s (gate lag) |

The model's HBM against the transistors' (*c*) is given below. The rows
model_vpeak (at most 10 %) and model_on_time (own row, at most 10 %) take
the worse of the two supplies at each corner.

| Corner | Supply | Model peak | Transistor peak | Error | Model on-time | Transistor on-time | Error |
|---|---|---|---|---|---|---|---|
| tt, 27 C | unpowered | 2.249 V | 2.249 V | 0.02 % | 889 ns | 889 ns | 0.00 % |
| tt, 27 C | 1.2 V | 2.580 V | 2.615 V | 1.3 % | 1789 ns | 1804 ns | -0.8 % |
| slow, -40 C | unpowered | 2.287 V | 2.287 V | 0.01 % | 889 ns | 888 ns | 0.08 % |
| slow, -40 C | 1.08 V | 2.572 V | 2.596 V | 0.9 % | 2161 ns | 2289 ns | -5.6 % |
| fast, 105 C | unpowered | 2.230 V | 2.231 V | 0.02 % | 890 ns | 891 ns | -0.13 % |
| fast, 105 C | 1.32 V | 2.580 V | 2.634 V | 2.1 % | 1455 ns | 1382 ns | 5.3 % |

The unpowered on-time ends when the decaying rail falls back under the
clamp's threshold, which the model follows with its gate held near VSS by
the hold pull-down. The powered on-time ends with the thyristor's reset,
from the anode that the feed leaves when TRIG falls through V_F. The log
law then fits the timer within 2.5 % at every corner. The clamp's
on-resistance from the block run (about 1.1 ohm between 0.5 and 1 A) is
higher than the TLP curve's 0.82 to 0.89 ohm between 1 and 2.5 A, because
the clamp's current still rises faster than linearly at 1 A. With the
planted fault tests/faults/kick_gate_grounded.patch the model's own peak
rises to 4.20 V, and the own row model_hbm_peak fails (design note on the
model).
