# Powered HBM turn-on at slow, -40 C, 1.32 V

## 1. Case

On a powered rail the HBM current rises at 0.2 A/ns into the clamp's own
capacitance while GATE sits at VDD. The clamp must conduct before the rail
passes 3.3 V, and the path through the thyristor and driver chain is far too
slow for that. A kick NMOS from GATE to VSS, gated directly by TRIG, takes
the first nanoseconds. Three knobs were tried: the kick width, an added rail
capacitance inside sevrail_clamp, and a gate coupling capacitance from GATE
to VSS.

## 2. Runs

Each row below is one run of the hbm bench on the schematic, at the slow
corner (ss, wcs passives), -40 C, vdd 1.32 V, with no mismatch:

    signoff sim signoff/sevrail.toml hbm --corner slow --at vdd=1.32 --at temp=-40 --samples 0

The cells were copied to a scratch folder and edited for each row. The rail
and gate capacitors were hv NMOS capacitors (4.4 fF/um2), and the areas are
gate areas only.

The table gives the peak rail (vpeak_v) and the rail when GATE passes the
clamp's threshold (v_at_gate_v).

| Kick W/L (um) | Rail cap | Gate cap | Added gate area (um2) | v_at_gate_v (V) | vpeak_v (V) |
|---|---|---|---|---|---|
| 100/0.6 | none | none | 60 | 3.10 | 3.35 |
| 200/0.6 | none | none | 120 | 2.93 | 3.10 |
| 400/0.6 | none | none | 240 | 2.84 | 2.96 |
| 600/0.6 | none | none | 360 | 2.82 | 2.92 |
| 100/0.6 | 22 pF | none | 5060 | 3.07 | 3.40 |
| 200/0.6 | 22 pF | none | 5120 | 2.88 | 3.09 |
| 100/0.6 | none | 11 pF | 2560 | 2.56 | 3.04 |
| 200/0.6 | none | 11 pF | 2620 | 2.54 | 2.82 |

## 3. Choice

The kick of 400 um at L = 0.6 um, with no added rail or gate capacitance,
meets 3.3 V with 0.34 V to spare and costs 240 um2 of gate. Added rail
capacitance does not help, because the clamp's own drain junction is
already several times larger than what fits in the area. A gate coupling
capacitor helps the peak, but it would slow the release through R_U and
couple supply ramps onto GATE, so it is not used. The peak at 1 A is set
mainly by the clamp's on-resistance (2.37 V at 1 A at slow, -40 C, from the
clamp_iv block bench), and a wider kick past 400 um gains little.
