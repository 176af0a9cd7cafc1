# Datasheet curves

## 1. Runs

Four curves of sevrail are drawn for the datasheet, each by a script in
benches/ from runs that one make target starts. Every figure in this note
comes from the drawn clamp's extracted netlist with capacitance only
(parasitics "c", as signoff/sevrail.toml simulates it), with no mismatch
samples. The corners are those of the sign-off configuration: tt (1.2 V,
27 C), slow (ss with wcs passives, 1.08 V, -40 C) and fast (ff with bcs
passives, 1.32 V, 105 C). `--at` moves a corner's supply or temperature.

The TLP, leakage and CDM figures are from `make plots` on the tree with
the driver's start-up capacitor C_H, before the thyristor's anode feed was
gated; they were not run again on the present tree. Where the present
sign-off run (`signoff run signoff/sevrail.toml`) has a row at the same
condition, it gives the same figure: leakage 0.43 nA at tt and 273 nA at
fast, 105 C, the gate past threshold in 143 ps at slow, unpowered, and the
rail at 1 A 2.35 V at tt. The release figures are from `make release-plot`
on the present tree. The targets, their runs and their plots are listed
below. Each target first runs `make layout`, and `make plots` runs all
four. None is part of CI.

| Target | Run | Plot |
|---|---|---|
| tlp-iv | `signoff sim benches/plots.toml tlp_iv --corner tt,slow,fast --samples 0 -j 2 --out build/plots/tlp_iv` | doc/tlp_iv.png |
| leak-plot | `signoff sim signoff/sevrail.toml leak --corner tt,slow,fast --samples 0 -j 2 --out build/plots/leak --at temp=-40,0,27,50,85,105` | doc/leak_temp.png |
| cdm-plot | `signoff sim signoff/sevrail.toml cdm --corner tt,slow,fast --samples 0 -j 2 --out build/plots/cdm --at vdd=0,1.08,1.2,1.32` | doc/cdm_turn_on.png |
| release-plot | `signoff sim signoff/sevrail.toml testmode --corner tt --samples 0 -j 2 --out build/plots/release --at vdd=1.32 --at rsup=0.1` | doc/release_test.png |

signoff sim exits 1 where a row is judged away from its own corner (the
leakage rows at 105 C, for example). The targets therefore pass on the
figures themselves. A run log that reports an error or a missing figure,
or a figure that a plot script cannot find or read, stops the target.

The kit's models carry no snapback or breakdown, so every high-current
figure below is an estimate. The TLP plot states this as well.

## 2. TLP I-V

The tlp_iv bench (benches/tlp_iv.sp, in the configuration benches/plots.toml
that adds it to the sign-off configuration) drives 100 ns pulses with 10 ns
edges into VDD of the whole clamp. The clamp is powered at the corner's
supply through the fixture of the tlp bench, with TM on VSS through 50 ohm.
The TLP source is 50 ohm, one-way, and charged to 50 ohm times the level
plus 3.3 V, so the 1 A level is exactly the tlp bench's 53.3 V stress. The
eight levels run in one deck with alterparam and reset. Rail voltage and
pulse current are averaged over 70 to 90 ns of the pulse.

The measured pairs are given below. The current exceeds the nominal level
at low levels because of the 3.3 V offset of the line.

| Level | tt V (V) | tt I (A) | slow V (V) | slow I (A) | fast V (V) | fast I (A) |
|---|---|---|---|---|---|---|
| 0.1 A | 1.227 | 0.141 | 1.305 | 0.140 | 1.175 | 0.143 |
| 0.25 A | 1.492 | 0.286 | 1.554 | 0.285 | 1.429 | 0.287 |
| 0.5 A | 1.827 | 0.529 | 1.873 | 0.529 | 1.787 | 0.530 |
| 0.75 A | 2.104 | 0.774 | 2.144 | 0.773 | 2.080 | 0.774 |
| 1 A | 2.352 | 1.019 | 2.391 | 1.018 | 2.338 | 1.019 |
| 1.5 A | 2.795 | 1.510 | 2.849 | 1.509 | 2.790 | 1.510 |
| 2 A | 3.195 | 2.002 | 3.282 | 2.000 | 3.189 | 2.002 |
| 2.5 A | 3.565 | 2.495 | 3.703 | 2.492 | 3.554 | 2.495 |

At 0.1 A the fast corner's rail sits at 1.17 V, under its 1.32 V supply,
because the fixture's supply cannot sink and the triggered clamp pulls the
rail below it. At 1 A the rail agrees with the tlp bench, whose stress this
level repeats (2.35 V at tt in the function_tt row).

The script interpolates the current at 3.3 V between levels and fits a
line through the four levels from 1 to 2.5 A. Its figures are given below.

| Corner | Supply | Temperature | Current at 3.3 V | R_on, 1 to 2.5 A | Line at 0 A |
|---|---|---|---|---|---|
| tt | 1.2 V | 27 C | 2.14 A | 0.82 ohm | 1.54 V |
| slow | 1.08 V | -40 C | 2.02 A | 0.89 ohm | 1.49 V |
| fast | 1.32 V | 105 C | 2.15 A | 0.82 ohm | 1.52 V |

The deck's eight transients took 2 minutes on one core at tt.

## 3. Leakage against temperature

The leak bench reads the supply current from a transient 1 ms after
power-up, with TM floating, at each corner's own supply. The currents in
nA are given below.

| Corner (supply) | -40 C | 0 C | 27 C | 50 C | 85 C | 105 C |
|---|---|---|---|---|---|---|
| tt (1.2 V) | 0.0015 | 0.037 | 0.43 | 2.6 | 29.4 | 99.8 |
| slow (1.08 V) | 0.00092 | 0.0084 | 0.12 | 0.81 | 10.7 | 39.9 |
| fast (1.32 V) | 0.0029 | 0.17 | 1.7 | 9.2 | 87.3 | 272.6 |

The leakage rises about tenfold for every 30 C above room temperature.
At 1.2 V and 27 C it is 0.43 nA, and the largest figure is 273 nA at fast
and 105 C.

## 4. CDM turn-on

The cdm bench applies a 3 V step with a 100 ps rise through 10 ohm on top
of the supply. Only the waveform output (cdm_wave.txt, VDD and GATE) was
added to the deck, which changes no figure. The plot shows the slow corner
unpowered and at 1.32 V over the first 2 ns, with VDD - GATE against
|Vtp|, and marks t_on and the rail peak. The figures at every corner are
given below.

| Corner | Temperature | Supply | vpeak_v (V) | t_on_ps (ps) |
|---|---|---|---|---|
| tt | 27 C | unpowered | 1.927 | 127 |
| tt | 27 C | 1.08 V | 2.754 | 111 |
| tt | 27 C | 1.2 V | 2.871 | 111 |
| tt | 27 C | 1.32 V | 2.989 | 111 |
| slow | -40 C | unpowered | 2.015 | 143 |
| slow | -40 C | 1.08 V | 2.818 | 123 |
| slow | -40 C | 1.2 V | 2.938 | 122 |
| slow | -40 C | 1.32 V | 3.055 | 122 |
| fast | 105 C | unpowered | 1.823 | 109 |
| fast | 105 C | 1.08 V | 2.684 | 96 |
| fast | 105 C | 1.2 V | 2.801 | 96 |
| fast | 105 C | 1.32 V | 2.919 | 96 |

The gate passes |Vtp| within 143 ps at every corner and supply, against
the 500 ps of the cdm_on row. The rail peak follows the supply, because the
step is added to it, and reaches 3.06 V at slow and 1.32 V.

## 5. Release after a test pulse

The testmode bench drives TM high for 2 us at the supply level through
50 ohm. The curve is drawn with the supply at 1.32 V behind 0.1 ohm, so
that it shows the release on a stiff supply. Only the waveform output
(testmode_wave.txt, VDD, GATE, supply current and TM) was added to the
deck, which changes no figure. The run also covers the temperatures of the
rows that use the bench, so three 2 us runs are made at tt, and two 5 us
runs for the row test_long_pulse. The plot shows the 2 us run at 27 C,
with the supply current on a log scale and the release marked where it
falls through 10 uA for the last time. The plot script takes the end of
the pulse from the pulse length that the run's deck sets last. The
figures were made by `make release-plot` on the tree with the thyristor's
gated anode feed:

| Temperature | TM pulse | i_sink_ma (mA) | t_release_us (us) | g1_test_v (V) | trig_after_v (V) | gate_falls |
|---|---|---|---|---|---|---|
| -40 C | 2 us | 179.14 | 1.961 | 1.291 | 0.0066 | 1 |
| 27 C | 2 us | 178.07 | 1.878 | 1.288 | 0.0061 | 1 |
| 105 C | 2 us | 179.76 | 1.868 | 1.283 | 0.0056 | 1 |
| -40 C | 5 us | 179.14 | 1.961 | 1.291 | 0.0066 | 1 |
| 105 C | 5 us | 179.76 | 1.868 | 1.283 | 0.0056 | 1 |

During the pulse the clamp sinks 178 mA at 27 C, and the rail stays at
1.30 V behind the 0.1 ohm supply resistor. The supply current falls below
10 uA 1.88 us after TM is released, and the gate falls exactly once. The
release counts from TM's fall, so a 5 us pulse gives the same figures as
a 2 us one.

## 6. The compact layout

`make plots`, `make hbm` and `make model-map` were run again on the compact
layout (the layout of commit ddfb267), extracted *c*, and the plots in doc/
were written again. The TLP figures read as before to the datasheet's last
digit. The leakage moved only at -40 C, by up to 0.0006 nA. The release
after a 2 us test pulse at tt, 1.32 V behind 0.1 ohm grew by 0.06 to
0.07 us, to 2.02 us at -40 C; the sink current, G1 and TRIG after the
release read as before. The CDM figures of the datasheet's table came
from the cdm bench at the three corners and four supplies on the same
layout, within 1 ps and 0.01 V of the former ones.
