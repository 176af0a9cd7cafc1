# Sweeps: ramp map, leakage against temperature, negative HBM

## 1. Runs

The sweeps run outside CI with one command, and every figure here is from
the schematic of the first circuit (400 um kick, no C_G, C_T of 200 um),
with no mismatch samples. The logs land in build/sweeps/. They were started
once on the drawn clamp and stopped during the ramp map, before any figure
was printed, so none has been renewed on the extracted netlist yet. At the
sign-off corners the extracted ramp row reads 0.63 mA at 1e6 V/s, against
0.034 mA below, because of C_G (design note on the corner crossings).

    make sweeps

## 2. Power-up ramps

The ramp bench was run at rates of 1e5, 1e6, 3e6, 1e7, 1e8 and 1e9 V/s, at
1.08, 1.2 and 1.32 V and at -40, 27 and 105 C, at each sign-off corner. The
table gives, for each corner and rate, the largest peak supply current over
supply and temperature and how many of the nine runs triggered (peak over
1 mA).

| Rate (V/s) | tt peak (mA) | tt triggered | slow peak (mA) | slow triggered | fast peak (mA) | fast triggered |
|---|---|---|---|---|---|---|
| 1e5 | 0.0021 | 0 of 9 | 0.0019 | 0 of 9 | 0.0028 | 0 of 9 |
| 1e6 | 0.033 | 0 of 9 | 0.021 | 0 of 9 | 0.034 | 0 of 9 |
| 3e6 | 0.32 | 0 of 9 | 0.39 | 0 of 9 | 0.24 | 0 of 9 |
| 1e7 | 36.5 | 9 of 9 | 34.2 | 9 of 9 | 38.0 | 9 of 9 |
| 1e8 | 42.6 | 9 of 9 | 38.1 | 9 of 9 | 47.0 | 9 of 9 |
| 1e9 | 42.6 | 9 of 9 | 38.1 | 9 of 9 | 47.2 | 9 of 9 |

The clamp stays quiet up to 3e6 V/s and fires from 1e7 V/s on, so the
margin above the specification's 1e6 V/s is a factor of 3 to 10. Every
ramp that triggered had released 5 us after the ramp: the supply current
then (i_end_ua) was below 0.27 uA in every run, which is the leakage.

## 3. Leakage against temperature

The leak bench was run at -40, 0, 27, 50, 85 and 105 C at each corner's
supply. The supply current in nA is given below.

| Corner (supply) | -40 C | 0 C | 27 C | 50 C | 85 C | 105 C |
|---|---|---|---|---|---|---|
| tt (1.2 V) | 0.00014 | 0.036 | 0.42 | 2.6 | 29.2 | 99.2 |
| slow (1.08 V) | 0.00024 | 0.0085 | 0.12 | 0.80 | 10.6 | 39.7 |
| fast (1.32 V) | 0.0037 | 0.17 | 1.7 | 9.2 | 86.8 | 271 |

## 4. Negative HBM

The hbm_neg bench applies -1.5 kV to VDD through the same network. The
table gives the reverse rail peak in V.

| Corner | -40 C, 0 V | -40 C, 1.08 V | -40 C, 1.32 V | 105 C, 0 V | 105 C, 1.08 V | 105 C, 1.32 V |
|---|---|---|---|---|---|---|
| tt | 4.87 | 4.61 | 4.57 | 5.91 | 5.37 | 5.24 |
| slow | 5.09 | 4.74 | 4.69 | 6.05 | 5.51 | 5.37 |
| fast | 4.64 | 4.47 | 4.44 | 5.75 | 5.21 | 5.09 |

These figures are not trustworthy as a design figure. The kit's hv MOS
model limits the forward current of the clamp's drain junction (a DC sweep
of sevrail_clamp at tt gave 1 mA at -0.79 V but only 86 mA at -5 V), and it
carries no n-well to substrate diode at all. The layout's well diode and its
p+ ring, or the pad diodes of later work, are expected to carry the
negative discharge. The item stands open in the pending list until an
extracted netlist with the well diode gives a figure.
