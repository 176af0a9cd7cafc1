# Sweeps: ramp map, leakage against temperature, negative HBM

## 1. Runs

The sweeps run outside CI on the drawn clamp extracted with capacitance
only, a device a finger, on the tree with the driver's start-up capacitor
C_H, with no mismatch samples. They are the commands of `make sweeps`, run
by hand with -j 3 so that other runs could share the cores:

    signoff sim signoff/sevrail.toml ramp --corner tt,slow,fast --samples 0 -j 3 --out build/sweeps/ramp --at rate=1e5,1e6,3e6,1e7,1e8,1e9 --at vdd=1.08,1.2,1.32 --at temp=-40,27,105
    signoff sim signoff/sevrail.toml hbm_neg --corner tt,slow,fast --samples 0 -j 3 --out build/sweeps/hbm_neg --at vdd=0,1.08,1.32 --at temp=-40,105

The leakage part of `make sweeps` was taken from `make leak-plot`, which
runs the same leak bench at the same points (design note on the datasheet
curves). signoff sim exits 1 wherever a row is judged away from its own
corner, as the ramp row is above 1e6 V/s, so only a run without a figure
counts as a failure.

## 2. Power-up ramps

The ramp bench was run at rates of 1e5, 1e6, 3e6, 1e7, 1e8 and 1e9 V/s, at
1.08, 1.2 and 1.32 V and at -40, 27 and 105 C, at each sign-off corner. The
table gives, for each corner and rate, the largest peak supply current over
supply and temperature and how many of the nine runs set the thyristor
(peak over 1 mA).

| Rate (V/s) | tt peak | tt set | slow peak | slow set | fast peak | fast set |
|---|---|---|---|---|---|---|
| 1e5 | 0.011 mA | 0 of 9 | 0.0070 mA | 0 of 9 | 0.019 mA | 0 of 9 |
| 1e6 | 0.127 mA | 0 of 9 | 0.086 mA | 0 of 9 | 0.207 mA | 0 of 9 |
| 3e6 | 4.26 mA | 3 of 9 | 1.67 mA | 2 of 9 | 8.44 mA | 3 of 9 |
| 1e7 | 41.7 mA | 9 of 9 | 37.9 mA | 9 of 9 | 43.6 mA | 9 of 9 |
| 1e8 | 42.6 mA | 9 of 9 | 38.1 mA | 9 of 9 | 47.1 mA | 9 of 9 |
| 1e9 | 42.6 mA | 9 of 9 | 38.1 mA | 9 of 9 | 47.2 mA | 9 of 9 |

The clamp stays quiet up to 1e6 V/s everywhere, as ramp_quiet requires. At
3e6 V/s it sets at 105 C at every corner and supply, and at 1.2 and 1.32 V
at slow, 105 C, so the margin above the specification's 1e6 V/s is a factor
of 3 at 105 C. The first circuit's schematic was quiet at 3e6 V/s
everywhere; this sweep was not run between that circuit and this one, so
which change moved the threshold is not known. Every ramp that set the
thyristor had released 5 us after the ramp: the supply current then
(i_end_ua) was at most 0.27 uA in all 89 such runs, which is the leakage.

## 3. Leakage against temperature

The leak bench was run at -40, 0, 27, 50, 85 and 105 C at each corner's
supply. The supply current is given below.

| Corner (supply) | -40 C | 0 C | 27 C | 50 C | 85 C | 105 C |
|---|---|---|---|---|---|---|
| tt (1.2 V) | 0.0015 nA | 0.037 nA | 0.43 nA | 2.6 nA | 29 nA | 100 nA |
| slow (1.08 V) | 0.0009 nA | 0.0084 nA | 0.12 nA | 0.81 nA | 11 nA | 40 nA |
| fast (1.32 V) | 0.0029 nA | 0.17 nA | 1.7 nA | 9.2 nA | 87 nA | 273 nA |

## 4. Negative HBM

The hbm_neg bench applies -1.5 kV to VDD through the military method's
network. The reverse rail peak is given below.

| Corner | -40 C, 0 V | -40 C, 1.08 V | -40 C, 1.32 V | 105 C, 0 V | 105 C, 1.08 V | 105 C, 1.32 V |
|---|---|---|---|---|---|---|
| tt | -1.196 V | -1.182 V | -1.174 V | -1.081 V | -1.059 V | -1.050 V |
| slow | -1.198 V | -1.182 V | -1.174 V | -1.082 V | -1.059 V | -1.050 V |
| fast | -1.194 V | -1.182 V | -1.174 V | -1.079 V | -1.059 V | -1.051 V |

The schematic, with the clamp as one instance, read 4.4 to 6.0 V below VSS,
because the kit's hv junction model turns forward current linear above
IMAX (2.45 mA a sg13_hv_pmos instance). On the drawn clamp the discharge's
0.9 A is shared by 600 finger junctions at about 1.5 mA each, under that
limit, and the reverse rail stays within 1.2 V of VSS. The kit's Magic
rules extract no n-well to substrate diode, so this netlist carries the
whole discharge in the drain to n-well junctions alone, and the figure is
an upper estimate.

## 5. The compact layout

`make sweeps` was run again on the compact layout (the layout of commit
ddfb267), extracted *c*, with the default -j. The negative HBM read as
before to the last digit of the datasheet, -1.20 V at worst. The leakage
moved only at -40 C, by up to 0.0006 nA. The ramps moved: the largest peak
at 1e6 V/s fell from 0.207 to 0.120 mA at fast, and the clamp now fires at
1e7 V/s at 12 of the 27 points (4 of 9 at tt, 2 at slow, 6 at fast,
against 9 of 9 everywhere before) and at 3e6 V/s at 4 points, all at
105 C, with peaks of 1.0 to 1.6 mA (against 8 points up to 8.4 mA). It
fires at every point from 1e8 V/s. The cause was not studied: the
detector is unchanged, the thyristor only in the finger counts of MT and
C_FG, and the layout's wiring loads differ. The datasheet's table in
section 6 is from this run.
