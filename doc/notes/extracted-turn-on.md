# Powered HBM turn-on on the drawn clamp

## 1. Failure

The schematic clamp met hbm_peak with 0.28 V to spare (3.02 V at slow,
105 C, 1.32 V). Drawn and extracted, the same circuit peaked at 3.64 V there,
and the run with wiring resistance was worse still. The limit is 3.3 V.

## 2. Cause

The schematic describes the clamp as one sg13_hv_pmos instance with
ng = 600. Magic extracts the drawn array as 600 one-finger devices, with
the kit's per-finger junction areas and pre_layout = 0, which removes the
overlap that the kit adds for unextracted netlists. The two forms draw the
same DC current (a DC sweep of VSG at tt gave identical currents to seven
digits), but their gate capacitance divides differently. An ac analysis of
the clamp alone, off, at ss and 105 C, with the gate and source at 1.32 V and
the drain at 0 V, gave the split below (scratch decks, not kept).

| Form | Gate capacitance (pF) | To the drain, VSS (pF) | To source and well, VDD (pF) |
|---|---|---|---|
| one instance, ng = 600 (schematic) | 8.37 | 2.15 | 6.22 |
| 600 instances, ng = 1, pre_layout = 1 | 13.42 | 1.95 | 11.46 |
| 600 instances as extracted, pre_layout = 0 | 8.66 | 0.60 | 8.06 |

On a fast rail edge an undriven gate follows the rail by the share of its
capacitance that goes to VDD: 74 % in the schematic form and 93 % as
extracted. The schematic form therefore held its gate back by about a
quarter of the edge for free, and the kick had less to do. The one-instance
model also puts the kit's RGO of 15 ohm once in series with the whole gate,
where 600 fingers put it in parallel (0.26 ohm). That is not what helped:
600 one-finger devices, each with 9 kohm in its gate, peaked higher (3.78 V)
than without (3.73 V).

## 3. Fix

GATE gets a coupling capacitor to VSS, C_G, an hv NMOS in inversion of
800 um by 5 um (about 17.6 pF), and the kick is widened from 400 um to
800 um. R_U is halved to about 10 kohm, so that GATE still rises over a few
hundred nanoseconds on release with the larger gate load. With C_G the gate
couples about two thirds of its capacitance to VSS.

Every run below is hbm at slow, 105 C, 1.32 V, no mismatch, on a scratch
copy of the cells with the clamp replaced as stated:

    signoff sim signoff/sevrail.toml hbm --corner slow --at vdd=1.32 --at temp=105 --samples 0

The first group used 600 one-finger instances with pre_layout = 1 and no
junction areas. The second used the clamp's own extracted netlist (Magic,
capacitance only) with the other blocks as schematic.

| Clamp netlist | Kick (um) | C_G (gate area, um2) | vpeak_v (V) | v_at_gate_v (V) |
|---|---|---|---|---|
| ng = 600 (schematic) | 400 | none | 3.02 | 2.76 |
| 600 one-finger | 400 | none | 3.73 | 3.48 |
| 600 one-finger | 400 | 2000 | 3.32 | 2.95 |
| 600 one-finger | 400 | 4000 | 3.20 | 2.84 |
| 600 one-finger | 800 | none | 3.41 | 3.28 |
| 600 one-finger | 800 | 2000 | 3.17 | 2.89 |
| 600 one-finger | 800 | 4000 | 3.08 | 2.80 |
| 600 one-finger | 1200 | 4000 | 3.04 | 2.78 |
| 600 one-finger | 400 | 8000 | 3.09 | 2.72 |
| 600 one-finger | 800 | 8000 | 2.99 | 2.70 |
| extracted | 400 | none | 3.64 | 3.45 |
| extracted | 800 | 2000 | 3.09 | 2.84 |
| extracted | 800 | 4000 | 3.00 | 2.74 |
| extracted | 1200 | 4000 | 2.96 | 2.73 |
| extracted | 800 | 6000 | 2.95 | 2.69 |
| extracted | 400 | 6000 | 3.05 | 2.72 |

The 800 um kick with 4000 um2 of C_G was kept. Wider kicks and more
capacitance gain a few tens of millivolts for a third more area. With R_U at
about 10 kohm that choice read, on the same scratch copy at fast, 105 C,
1.32 V, 0.198 mA on the 1e6 V/s ramp (0.236 mA with R_U at 20 kohm, limit
1 mA), 176 to 203 ps for cdm at slow (limit 500 ps) and 2.2 us for the
release after the 1 A pulse at slow.

## 4. Wiring resistance

The first drawn clamp, extracted with resistance (signoff's "rc"), peaked at
3.22 V at the same corner:

    signoff sim signoff/sevrail_layout.toml hbm --corner slow --at vdd=1.32 --at temp=105 --samples 0

The extracted netlist was then run again in ngspice with one net's
resistors set to 1 mohm at a time, from the run folder (scratch copies, not
kept). TRIG's wiring cost 0.21 V and GATE's 0.18 V, the rails 0.03 to
0.06 V each. TRIG reached the kick through a 0.8 um trunk, one 0.3 um stub
and a Metal1 gate bar 39 um long. The fixes were drawn in this order.

| Layout | vpeak_v, rc (V) |
|---|---|
| first cut: gate spine Metal4 and Metal5, row gate straps Metal2, TRIG trunk 0.8 um | 3.22 |
| spine to TopMetal1 and 10 um wide, row straps Metal2 to Metal4, rail straps fed from buses on both sides | 3.18 |
| gate bars under the devices strapped on Metal2 and Metal3, a 2 um Metal4 gate riser for the kick and the capacitors, TRIG trunk and tracks 2 um, detector next to the driver | 2.87 |
| tiles hung from their channel, so that every stub is short | 2.87 |

The last layout peaks at 2.90 V at its worst corner, slow, -40 C, 1.32 V
(`signoff run signoff/sevrail_layout.toml`). Run again from that run's
folder with one group of resistors at 1 mohm at a time, it gave 2.88 V
without GATE's, 2.87 V without TRIG's, 2.83 V without the rails' and
2.82 V without any, so the wiring now costs 0.08 V.
