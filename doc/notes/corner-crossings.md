# Corner crossings

## 1. Runs

Each block's bench and the whole-clamp benches were run once, outside CI,
at the crossings that the specification's ranges allow beyond the three
sign-off corners. The crossings are corners of benches/crossings.toml,
which adds them to the sign-off configuration. The slow and cold crossing
is the sign-off slow corner itself. The whole-clamp figures are from the
drawn clamp extracted with capacitance only, the block benches from the
schematic with the extracted port loads, and no run has mismatch samples.

    make crossings

The figures below are from that run on the tree with the start-up
capacitor C_H, with -j 2 added to the signoff sim line so that other runs
could share the cores.

The table below lists the crossings.

| Crossing | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| fast_low | ff | bcs | 1.08 V | 105 C |
| slow_fastpass | ss | bcs | 1.08 V | -40 C |
| fast_slowpass | ff | wcs | 1.32 V | 105 C |

Rows that carry their own supply and temperature (`at`) run at those, and
only process and passives come from the crossing.

## 2. Whole clamp

The worst figure of each row over the three crossings is given below. The
leakage rows belong to their own corners and are only listed.

| Row | Limit | Worst | Where |
|---|---|---|---|
| hbm_peak | at most 3.3 V | 2.83 V | slow_fastpass, 105 C, 1.32 V |
| hbm_hold | at least 600 ns | 855 ns | slow_fastpass, -40 C, unpowered |
| cdm_on | at most 500 ps | 143 ps | slow_fastpass, unpowered |
| ramp_quiet | at most 1 mA | 0.283 mA | fast_slowpass, 105 C, 1.08 V, 1e6 V/s |
| release_stress | at most 5 us | 3.26 us | fast_slowpass, 105 C |
| release_test | at most 5 us | 1.26 us | fast_slowpass, 105 C |
| function | at most 3.3 V | 2.65 V | slow_fastpass, 105 C, 1.32 V |
| release_trig_stress | at most 0.1 V | 0.092 V | fast_slowpass, -40 C |
| release_trig_test | at most 0.1 V | 0.092 V | fast_slowpass, -40 C |
| gate_falls_stress, gate_falls_test | exactly 1 | 1 | every run |
| test_sets_thyristor | at least 0.5 V | 0.90 V | slow_fastpass, 105 C, 1.08 V |
| leak at 1.32 V, 105 C | at most 10000 nA | 273 nA | fast_slowpass |

The hold after a 1.5 kV HBM stays above the hold budget's 0.8 us floor at
every crossing (855 ns at ss devices with bcs passives), which was the case
that C_T's 20 % widening was made for.

## 3. The ramp at ff devices with wcs passives

Before the start-up capacitor C_H, the 1e6 V/s power-up ramp at
fast_slowpass and 105 C drew 1.39 mA at both supplies, against 1 mA. While
the supply is low the thyristor's buffer reads set, and the hold pull-down
MD pulled GATE down just as the clamp began to conduct. C_H, 20 um by 5 um
from the driver's node H to VSS, holds H down until the buffer resolves.
The ramp now reads 0.283 mA at fast_slowpass and 0.207 mA at fast_low. The
cause, the three recorded attempts and their figures are in the design note
on the power-up ramp at ff devices with wcs passives.

## 4. Block benches

The block figures at the crossings are below. clamp_iv is not run at the
crossings, because its deck has no supply and signoff refuses it at a corner
that sets one; the function row covers the clamp at 1 A there.

| Bench | fast_low | slow_fastpass | fast_slowpass |
|---|---|---|---|
| driver_kick, t_kick_ps (TRIG behind 50 ohm) | 420 | 621 | 405 |
| driver_kick, c_gate_pf | 20.8 | 17.6 | 21.8 |
| detect_tau, tau_ns (window 24 to 61) | 29.0 | 37.7 | 48.4 |
| detect_tau, trig_1e6_v (budget 0.06 V) | 0.026 | 0.034 | 0.044 |
| thyristor_hold, t_hold_1p32_ns | 665 | 531 | 1194 |

The kick's block figure is for a TRIG source of 50 ohm and does not judge
the kick (design review, case L1); the whole-clamp cdm figures above do.
The hold from an anode at the supply stays under 0.8 us at two crossings,
as at the sign-off corners. It matters only for weak stresses and is a
datasheet property.

## 5. The compact layout

`make crossings` was run again on the compact layout (the layout of the
last whole CI run, commit ddfb267), whole clamp on the extracted *c*
netlist, block benches on the schematic. Every row is met at every crossing. The worst
figures are given below; the leakage rows belong to their own corners and
are left out.

| Row | Limit | Worst | Where |
|---|---|---|---|
| hbm_peak | at most 3.3 V | 2.84 V | slow_fastpass, 105 C, 1.32 V |
| hbm_hold | at least 600 ns | 888 ns | fast_low, -40 C, unpowered |
| cdm_on | at most 500 ps | 144 ps | slow_fastpass, unpowered |
| ramp_quiet | at most 1 mA | 0.138 mA | fast_slowpass, 105 C, 1.08 V, 1e6 V/s |
| release_stress, 10 ohm | at most 5 us | 4.04 us | fast_slowpass, -40 C, 1.32 V |
| release_test, 10 ohm | at most 5 us | 2.10 us | fast_slowpass, 105 C, 1.32 V |
| release_trig_stress, release_trig_test | at most 0.1 V | 0.097 V | fast_slowpass, -40 C, 1.32 V, 10 ohm |
| release_stiff_stress | at most 5 us | 3.62 us | fast_slowpass, 105 C, 1.08 V |
| release_stiff_test, test_long_pulse | at most 5 us | 2.70 us | fast_slowpass, 105 C, 1.32 V |
| release_stiff_hbm | at most 5 us | 3.63 us | fast_slowpass, -40 C, 1.32 V |
| test_long_pulse_sink | at least 20 mA | 50.9 mA | slow_fastpass, -40 C, 1.08 V |
| test_sets_thyristor | at least 0.5 V | 0.79 V | fast_low, 105 C, 1.08 V |
| function | at most 3.3 V | 2.65 V | slow_fastpass, 105 C, 1.32 V |

The release after a 1 A pulse behind 10 ohm at ff devices with wcs
passives grew from 3.90 to 4.04 us on the compact layout, and TRIG after
that release reads 0.097 V against 0.1 V, the narrowest margin of the
crossings.


## 6. Network with the trigger's pad decoupled

`make crossings` also runs the far HBM on the four-slice network with its
sense cells, with the trigger's pad held at vdd behind 0.1 and 1 ohm
(network_decap of benches/network.toml, at 1.08 and 1.32 V, -40 and 105 C,
trun = 8 us), on the trigger, slices and sense cells extracted with
wiring resistance (*rc*). Every figure is met at every crossing. The
table gives the worst of each.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Far gate margin less V_tp at 600 ns (network_decap_hold_margin) | at least 0 V | 0.276 V | slow_fastpass, -40 C, 1.08 V, 1 ohm |
| Far pad (network_decap_peak) | at most 3.3 V | 2.720 V | slow_fastpass, 105 C, 1.32 V, 1 ohm |
| Thyristor's hold from the stress's start | none | 458 ns | slow_fastpass, 105 C, 1.08 V, 0.1 ohm |

The hold from an anode near the supply is shortest at ss devices with bcs
passives, 458 ns, where the far gate still holds 0.437 V of margin at
600 ns (design note on the network, section 6.3). The first sized sense
cell did not set the thyristor at slow_fastpass, -40 C, behind 0.1 ohm
(margin -0.716 V at 1.08 V and -0.854 V at 1.32 V), which led to the
stronger inverter of the design note on the sense cell, section 6.2. Two
runs at fast_low, 105 C, behind 0.1 ohm, timed out while the CI run held
the cores and were run again on their own.
