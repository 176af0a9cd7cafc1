# Corner crossings

## 1. Runs

Each block's bench and the whole-clamp benches were run once, outside CI,
at the crossings that the specification's ranges allow beyond the three
sign-off corners. The crossings are corners of benches/crossings.toml,
which adds them to the sign-off configuration. The slow and cold crossing
is the sign-off slow corner itself. Every figure here is from the
schematic, with no mismatch samples.

    make crossings

The table below lists the crossings.

| Crossing | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| fast_low | ff | bcs | 1.08 V | 105 C |
| slow_fastpass | ss | bcs | 1.08 V | -40 C |
| fast_slowpass | ff | wcs | 1.32 V | 105 C |

Rows that carry their own supply and temperature (`at`) run at those, and
only process and passives come from the crossing.

## 2. Block benches

The block figures at the crossings are given below.

| Figure | fast_low | slow_fastpass | fast_slowpass | Budget |
|---|---|---|---|---|
| clamp_iv v_1a_v (V) | 2.32 | 2.37 | 2.32 | at most 2.9 |
| driver_kick t_kick_ps (ps) | 264 | 382 | 253 | 250 share |
| detect_tau tau_ns (ns) | 26.5 | 34.4 | 44.3 | 24 to 61 |
| detect_tau trig_1e6_v (V) | 0.025 | 0.032 | 0.042 | at most 0.06 |
| thyristor_hold, V_T0 = 1.32 V (ns) | 565 | 451 | 1013 | 800 to 2500 |
| thyristor_hold, V_T0 = 3.0 V (ns) | 1173 | 1247 | 2025 | 800 to 2500 |

The kick and the hold from a 1.32 V anode miss their budgets here as they
do at the sign-off corners, and both stand in the pending list. The
shortest hold from a 1.32 V anode is 451 ns, with slow transistors (high
V_off) and fast passives (low R_P).

## 3. Rows

Every row was met at every crossing, except leak_typ and leak_typ_stretch,
which the specification states at the typical corner alone and which read
265 to 271 nA at the two fast crossings. The own row test_sets_thyristor
first missed at slow_fastpass (0.24 V at 105 C and 1.08 V), and the test
pull-up was widened (design note on the test pulse). The figures closest to their
limits are listed below.

| Row | Crossing | Figure | Limit |
|---|---|---|---|
| hbm_peak | slow_fastpass | 3.03 V | at most 3.3 V |
| test_sets_thyristor | fast_low | 0.97 V | at least 0.5 V |
| hbm_hold | slow_fastpass | 706 ns | at least 600 ns |
| release_stress | fast_slowpass | 2.53 us | at most 5 us |
| release_trig_stress | fast_slowpass | 0.083 V | at most 0.1 V |
| release_trig_test | fast_slowpass | 0.088 V | at most 0.1 V |
| test_sink (stretch) | slow_fastpass | 41.1 mA | at least 20 mA |

The TRIG peak after release is highest with slow passives (wcs rhigh), where
the detector time constant is longest (44 ns in detect_tau at fast_slowpass).
