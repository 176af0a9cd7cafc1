# Power-up ramp at ff devices with wcs passives

## 1. Failure

At the crossing fast_slowpass (ff devices, wcs passives) and 105 C, the
1e6 V/s power-up ramp drew 1.39 mA on the drawn clamp extracted with
capacitance only, against ramp_quiet's 1 mA. The schematic read 0.25 mA at
the same crossing. Both supplies gave the same figure, because the peak
comes before the rail reaches 1.08 V.

    signoff sim benches/crossings.toml ramp --corner fast_slowpass --at rate=1e6 --at vdd=1.08,1.32 --at temp=105 --samples 0
    signoff sim benches/crossings.toml ramp --corner fast_slowpass --schematic --at rate=1e6 --at vdd=1.08,1.32 --at temp=105 --samples 0

## 2. Cause

The extracted run at 1.32 V was repeated in ngspice from its run folder, with
the driver's and thyristor's inner nodes saved (scratch deck, not kept). The
table below gives the supply current and the nodes at a few points of the
ramp.

| VDD (V) | Supply current (mA) | GATE (V) | H (V) | HOLD_N (V) | K (V) |
|---|---|---|---|---|---|
| 0.45 | 0.031 | 0.24 | 0.23 | 0.10 | 0.16 |
| 0.55 | 0.062 | 0.29 | 0.53 | 0.11 | 0.34 |
| 0.64 | 0.54 | 0.25 | 0.64 | 0.14 | 0.50 |
| 0.74 | 1.39 | 0.28 | 0.00 | 0.73 | 0.64 |
| 0.94 | 0.99 | 0.51 | 0.00 | 0.94 | 0.87 |
| 1.25 | 0.43 | 0.87 | 0.00 | 1.25 | 1.19 |

While the supply is low, K lags the rail through R_K, and the thyristor's
buffer reads a set thyristor: HOLD_N stays low until the rail passes about
0.65 V. H rises with the rail, so MU is off and MD pulls GATE down just as
the clamp starts to conduct. When the buffer resolves, GATE starts about
0.45 V below the rail and climbs back through MU and R_U, and the current
peaks there. The gate coupling capacitor C_G and R_U alone set only the
later, steady lag (0.35 to 0.43 V).

Two edits of the extracted netlist in the same scratch folder confirmed
this. Without MD the ramp read 0.238 mA, and without MD and with MU's gate
on VSS it read 0.185 mA. So the fault is a power-up state of the hold path,
not the pull-up's strength. A release differs exactly there: the thyristor
has a defined state, HOLD_N rises from a driven low and XIHN pulls H down,
so nothing that only acts while the buffer is unresolved touches the
release.

## 3. Attempts

Three circuit changes were tried, each drawn with `make layout` and run on
the extracted netlist at the crossing:

    signoff sim benches/crossings.toml ramp --corner fast_slowpass,fast_low --at rate=1e6 --at vdd=1.08 --at temp=105 --samples 0

Before the second and third, the capacitor was sized on the scratch
extracted netlist with a device added by hand. The table below gives the
changes, their figures and what became of them.

| # | Change | ramp, fast_slowpass (mA) | ramp, fast_low (mA) | Outcome |
|---|---|---|---|---|
| 1 | MU widened from 4 um to 16 um (two fingers) | 1.32 | not run | dropped: MU is off while H is high, so width does not help |
| 2 | hv NMOS capacitor, 10 um by 5 um, from the thyristor's KB to VSS | 0.196 | 0.170 | dropped: DRC and LVS clean, but the thyristor row sets the cell's width and the area grew from 96,767 to 102,890 um2 |
| 3 | hv NMOS capacitor C_H, 20 um by 5 um, from the driver's H to VSS | 0.283 | 0.207 | kept |

The scratch sizing runs (extracted netlist, fast_slowpass, 105 C, 1.32 V,
1e6 V/s) gave the figures below.

| Node | Capacitor W by L (um) | Peak current (mA) |
|---|---|---|
| KB | 5 by 5 | 0.205 |
| KB | 10 by 5 | 0.196 |
| KB | 20 by 5 | 0.192 |
| H | 20 by 5, two fingers | 0.290 |
| H | 40 by 5, two fingers | 0.245 |
| H | 80 by 5, two fingers | 0.232 |

Both nodes work, because both are weak nodes of the chain that pulls MD on
while the buffer is unresolved. C_H sits in the driver row, which is
narrower than the thyristor row, so the area is unchanged
(sevrail.area_um2 = 96767 um2). 20 um by 5 um was kept, because a wider
C_H gains little and loads XIHP, which must lift H when a stress sets the
thyristor. With C_H the buffer resolves near 0.6 V with H still under
0.3 V, and the remaining peak is the steady lag behind MU and R_U.

## 4. Result

DRC and LVS pass on the redrawn clamp:

    make layout
    signoff run signoff/sevrail_layout.toml --only drc,lvs -j 2

The table below compares the figures of `signoff run signoff/sevrail.toml`
(extracted, capacitance only) and `signoff run signoff/sevrail_layout.toml`
(extracted with resistance, rc) with C_H against the same runs without it.
Rows not listed moved by less than 1 %.

| Row | Limit | Without C_H | With C_H | Netlist | Where |
|---|---|---|---|---|---|
| ramp_quiet | at most 1 mA | 0.63 mA | 0.21 mA | c | fast, 105 C, 1.08 V, 1e6 V/s |
| ramp_mismatch | at most 1 mA | 0.21 mA | 0.044 mA | c | tt, 1.32 V, 1e6 V/s |
| release_stress | at most 5 us | 2.68 us | 2.69 us | c | slow, -40 C |
| release_test | at most 5 us | 1.12 us | 1.13 us | c | slow, 105 C |
| release_mismatch | at most 5 us | 2.32 us | 2.33 us | c | tt |
| release_trig_stress | at most 0.1 V | 0.069 V | 0.069 V | c | fast, -40 C |
| hbm_peak | at most 3.3 V | 2.90 V | 2.91 V | rc | slow, -40 C, 1.32 V |
| hbm_hold | at least 600 ns | 888 ns | 888 ns | c | fast, -40 C, unpowered |
| cdm_on_rc | at most 500 ps | 163 ps | 166 ps | rc | slow, unpowered |

The verdicts were SIGNOFF OPEN for signoff/sevrail.toml, open only on the
model row, with all four planted faults caught, and SIGNOFF PASS for
signoff/sevrail_layout.toml, with DRC, LVS and its fault.

The ramp row at the three crossings, extracted with capacitance only, is
given below.

    signoff sim benches/crossings.toml ramp --corner fast_low,slow_fastpass,fast_slowpass --samples 0

| Crossing | 1e5 V/s (mA) | 1e6 V/s (mA) | Worst run |
|---|---|---|---|
| fast_low | 0.019 | 0.207 | 105 C |
| slow_fastpass | 0.007 | 0.079 | 105 C |
| fast_slowpass | 0.019 | 0.283 | 105 C |

Each figure is the largest over 1.08 and 1.32 V and over -40 and 105 C.
The worst, 0.28 mA at fast_slowpass, leaves ramp_quiet a margin of 3.5.

## 5. Not run

The block benches and the other whole-clamp benches were not run again at
the crossings (`make crossings` was not run), and the sweeps were not
renewed. Mismatch was run only through the sign-off rows that carry it.
The waveform table and the scratch sizing runs are from hand-edited copies
of the extracted netlist that were not kept.
