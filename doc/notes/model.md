# Model of the clamp

## 1. Equations

model/sevrail_model.py integrates the rail, the detector output TRIG, the
clamp gate and the HBM network in time, by fourth-order Runge-Kutta with
1 ps steps over the edge, 5 ps to 150 ns, 10 ps to 600 ns and 50 ps after
that, to 4 us. Each step is cut into substeps so that no substep exceeds
the rail's time constant with the clamp on (its capacitance over the
clamp's conductance), because a fixed step went unstable on a stiff rail.
The equations are those of the datasheet's model section.

The clamp current is read from the clamp's I(V) with GATE and drain on
VSS, taken at V_SG = V - V_G. A clamp whose drain sits at VSS and whose
gate is partly up is then in saturation, and the table's point at the same
V_SG is its current to within the channel-length modulation.

The driver's current is a table over TRIG and GATE, once with HOLD_N high
(kick and pull-up) and once with HOLD_N low (kick and hold pull-down). The
model changes from the first to the second when TRIG first reaches V_set,
and back when the thyristor's hold ends. GATE runs from -1 to 3 V in the
table, because after a discharge the falling rail couples GATE below VSS,
where the hold pull-down conducts backwards and holds it near VSS.

The hold starts where the anode feed closes. The feed ties the anode to
the rail while TRIG is high, so the anode follows the stress up and down.
Once the pair is set, the feed closes when TRIG falls back through the
feed's own level V_F, and the anode keeps the rail's voltage of that
moment as V_T0. The hold then lasts tau_T ln(V_T0 / V_off).

A power-up ramp turns the clamp on by one of two paths, each a first-order
lag of the ramp. The detector's TRIG reaches tau_D r (1 - e^(-t/tau_D)),
and sets the thyristor and opens the kick at V_set. GATE follows the rail
through the driver's pull-up and lags it by b tau_G r (1 - e^(-t/tau_G)),
and the clamp passes the ramp row's 1 mA when that lag reaches V_on, its
V_SG at 1 mA. Both lags are largest at the ramp's top, t = vdd / r, and the
model's threshold is the lower of the two paths' rates.

## 2. Parameters

The command bench (model/bench.py, the bench model of
signoff/sevrail.toml) runs these decks at each corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. No result passes between benches or
runs, and nothing is cached. The decks are independent, so the bench runs
up to four of them at once, one single-threaded ngspice process each, the
longest first. The bench prints the ramp threshold at its corner, and the
trigger's decks run again at each point of the map, outside CI
(model/trigger.py, bench trigger of model/map.toml).

The clamp is four slices, each with its own driver, sharing TRIG and
HOLD_N. The model has one gate node that stands for the four. The clamp,
driver and gate-charge decks hold one slice, and the bench multiplies the
clamp's current, the driver's sink current and C_G by the slice count,
which it reads from the instances of sevrail_slice in cells/sevrail.spice
(slice_count in model/sevrail_model.py). The other decks load four slices,
as the top level does, and the rail and ramp-lag decks run the whole macro
and read the four gates (the ramp lag as the largest of the four).

| Deck | Blocks | Gives |
|---|---|---|
| model/decks/clamp_iv.sp | one slice's clamp | I(V), GATE on VSS, 0 to 4 V; V_on at 1 mA on the current's logarithm |
| model/decks/driver.sp | one slice's driver and clamp, a quarter of the estimated GATE load | sink current over TRIG 0 to 3 V and GATE -1 to 3 V, HOLD_N high and low |
| model/decks/gate_charge.sp | one slice's driver and clamp, a quarter of the estimated GATE load | C_G from the charge of a VDD-to-VSS gate swing |
| model/decks/set_level.sp | thyristor, four slices | V_set, TRIG at which HOLD_N falls on a 0.1 V/us TRIG ramp |
| model/decks/feed_level.sp | thyristor, four slices | V_F, TRIG at which FG rises on a set pair, rail at 2 V, TRIG falling 0.2 V/us |
| benches/detect_tau.sp | detector with its loads | tau_D |
| benches/thyristor_hold.sp | thyristor, four slices | hold from the anode once the feed has closed, four starts, fitted to tau_T ln(V_T0 / V_off) |
| model/decks/rail_ac.sp | drawn trigger and four drawn slices | C_R, k and a at 100 MHz, biases 0 to 4 V |
| model/decks/ramp_lag.sp | drawn trigger and four drawn slices | gate lag at the top of 2e6 and 3e6 V/s ramps, fitted to b and tau_G |
| benches/hbm.sp | drawn trigger and four drawn slices | the transistors' peak and on-time, unpowered and at the corner's supply |

The rail's capacitance and couplings and the gate lag come from the drawn
clamp rather than the schematic blocks, because the schematic's single
clamp instance couples its gate to VDD differently from the 600 drawn
fingers (design review, case D1). The rail's operating point is started
with the thyristor reset (G1 at VSS, GATE at the rail), and the bench fails
on any bias whose G1 reads above 0.1 V, because at slow and 2.5 V the
unconstrained operating point settled in the set state and read a rail
capacitance of -510 pF.

The bench exits non-zero when a deck fails, a measure that is not allowed
to fail fails, a table is missing or garbled, a fit cannot be made (fewer
than two hold points, a hold that falls with the anode voltage, a clamp
that does not reach 1 A within 4 V, two gate lags that do not follow the
lag law), or the model's clamp is still on at the end of its run. With
SIGNOFF_VHBM set (`--at vhbm=250`) it runs the model and the transistors at
that HBM level. tests/test_model.py tests the fits, the integration (a
1 ohm clamp against the series RLC's exact current peak of 0.915 A at
17.9 ns, a 2 ohm clamp at twice the voltage, the hold from the feed's own
level, a gate held at VSS by a table below VSS), the readers and the deck
preparation.

## 3. What fires the clamp on a power-up ramp

The trigger law of the first model (V_set / tau_D corrected for the
ramp's length, 1.6e7 to 2.7e7 V/s) assumed that a ramp fires the clamp by
setting the thyristor through the detector. The transistors fire it at 3e6 V/s at 105 C with TRIG far below
any set level, so the drawn clamp was run on ramps with the thyristor's
and the driver's nodes saved (scratch decks from benches/ramp.sp, extracted
*c*, not kept). The nodes at the top of the ramp, where TRIG peaks, are
given below for 1.32 V.

| Corner | Rate (V/s) | Peak current | TRIG peak | A | K | HOLD_N | GATE | G1, highest |
|---|---|---|---|---|---|---|---|---|
| fast, 105 C | 3e6 | 1.61 mA | 0.074 V | 1.26 V | 1.13 V | 1.30 V | 0.85 V | 0.067 V |
| fast, 105 C | 1e7 | 44.5 mA | 0.190 V | 0.97 V | 0.65 V | 0.15 V | 0.19 V | 0.140 V |
| tt, 27 C | 1e7 | 1.47 mA | 0.295 V | 1.13 V | 0.69 V | 0.53 V | 0.70 V | 0.234 V |
| tt, 27 C | 2e7 | 39.0 mA | 0.434 V | 0.94 V | 0.57 V | 0.42 V | 0.69 V | 0.325 V |

The thyristor never sets on these ramps. Over 189 ramps of 2e6 to 5e7 V/s
at the three corners, 1.08 to 1.32 V and -40 to 105 C, G1 rose to 0.47 V
at most, below the 0.5 V of a set pair. TRIG plays no part either. The
schematic blocks with TRIG held at VSS drew the same peak current as with
the detector, to within 1 % up to 2e7 V/s and 10 % at 5e7 V/s (tt and
fast, 1.32 V). Two paths fire the clamp instead.
- The gate lags the rail. GATE follows the rail through C_G and the
  clamp's own gate capacitance in about equal parts (b near 0.5) and
  through the pull-up MU and R_U, whose switch is weak while the rail is
  low. At 3e6 to 1e7 V/s the lag at the ramp's top reaches the clamp's
  V_SG at 1 mA, V_on (0.44 V at fast, 105 C, 0.60 V at tt, 27 C, 0.73 V
  at slow, -40 C), and the clamp conducts 1 to 5 mA below threshold. The
  lag cannot exceed b vdd, so where b vdd stays under V_on, as at most
  points at -40 C, this path never fires.
- The hold path fires. The anode lags the rail through the feed, and K
  lags the anode through R_K, so the thyristor's buffer reads a set pair
  while the rail rises. From about 1e7 to 2e7 V/s HOLD_N stays low long
  enough for the driver's H to rise past C_H, MD pulls GATE down, and the
  clamp draws 20 to 47 mA until K has caught up. At nine of the 27
  points, all at -40 or 27 C, it did not fire up to 5e7 V/s, although K
  lagged the rail by 0.69 to 0.82 V there (the cause was not studied).

The gate lag sets the threshold wherever the clamp fires below 1e7 V/s,
and the lag law holds there: fitted to the extracted lags of 2e6 and
3e6 V/s ramps, it gave the lags of 5e6 V/s ramps within 0.021 V at all 27
points, and those of 1e7 V/s ramps within 0.040 V at the 19 points where
the hold path had not fired. The hold path fires between 1e7 and 2e7 V/s
and is not in the model. Above that the model keeps the detector's law,
V_set / tau_D corrected for the ramp's length, which fires at 1.6e7 to
2.7e7 V/s. At the nine points where neither path fired up to 5e7 V/s,
ramps of 1e8 V/s drew 1.3 to 1.5 mA (slow and tt, -40 C, 1.08 V), about
the charging current of the rail's own 9 to 11 pF, with TRIG at 0.70 to
0.74 V.

## 4. The hold

The on-time of the first model was 17 to 60 % long unpowered and 23 to
36 % short powered. Two causes were found.
- The driver's tables ended at GATE = VSS. After the discharge the falling
  rail coupled the model's GATE to -1 V, so the gate margin stayed above
  threshold about 370 ns after the transistors' had fallen (tt, unpowered:
  1257 ns against 889 ns). On the transistors GATE stays within 0.13 V of
  VSS, because MD conducts backwards. The tables now run from -1 V.
- The hold fit read the anode at the set pulse. In thyristor_hold the
  rail sags as soon as the clamp fires, and the anode follows it through
  the open feed until TRIG has fallen and FG has risen: from 2.2 V at the
  set to 1.67 V 50 ns later and 1.60 V at 100 ns (tt, schematic). The fit
  to the set-pulse voltage gave tau_T = 707 ns and V_off = 0.37 V at tt,
  and the model's powered hold, from a 2.2 V anode, ended at 1.26 us
  against the transistors' reset at 1.80 us. The bench now
  also reads the anode 150 ns after the set, once the feed has closed, and
  the hold from that moment, and the model fits those: tau_T = 1.75 us and
  V_off = 0.80 V at tt, each of the four points within 2.5 % of the law at
  every corner.

The feed's own level V_F reads 0.83 to 0.85 V at the three corners, above
V_set, so the feed closes earlier on the discharge's tail than the first
model assumed, while the rail is still near its peak.

## 5. Results

`signoff run signoff/sevrail.toml` gives the figures of the datasheet's
model section. The model's HBM peak agrees within 2.1 % (row model_vpeak)
and its on-time within 5.6 % (own row model_on_time, at most 10 %), both
at every corner, unpowered and at the corner's supply. The unpowered
on-time ends when the decaying rail falls back under the clamp's
threshold, near 889 ns at every corner, and the model agrees within 0.2 %.
The powered on-time ends with the thyristor's reset, and the model reads
it 5.6 % short at slow and 5.3 % long at fast.

With the planted fault tests/faults/kick_gate_grounded.patch the model's
own peak rises to 4.20 V (slow), and the own row model_hbm_peak fails.

## 6. Trigger map

`make model-map` runs the trigger's decks at each corner, at supplies of
1.08, 1.2 and 1.32 V and at -40, 27 and 105 C, computes the lower of the
two paths' threshold rates, and draws it with the transistor ramps of
`make sweeps` on top (doc/trigger_map.png). It needs build/sweeps/ramp.log
from `make sweeps`. A ramp point agrees when the model predicts whether it
fires (peak over 1 mA), or when it lies within a factor of 1.5 of the
model's threshold.

The map was checked against the ramps of `make sweeps` (1e5, 1e6, 3e6,
1e7, 1e8 and 1e9 V/s) and against a finer grid of 2e6, 3e6, 5e6, 1e7, 2e7
and 5e7 V/s, run with the same ramp bench and read by the same plot script
(`make model-map` on the compact layout, model with the gate lag from the
drawn clamp, *c*; transistor ramps *c*). The finer grid was made by the two
commands below.

    signoff sim signoff/sevrail.toml ramp --corner tt,slow,fast --samples 0 --out build/fine/ramp --at rate=2e6,3e6,5e6,1e7,2e7,5e7 --at vdd=1.08,1.2,1.32 --at temp=-40,27,105 > build/fine/ramp.log
    python3 model/plot_map.py build/model_map/trigger.log build/fine/ramp.log --out build/fine/map.png

The agreement is given below.

| Ramps | Points | Predicted | Within a factor of 1.5 | Worst ratio |
|---|---|---|---|---|
| `make sweeps`, 1e5 to 1e9 V/s | 162 | 161 | 162 | 1.05 |
| finer grid, 2e6 to 5e7 V/s | 162 | 146 | 153 | 3.06 |

On the sweeps' rates the one point missed is fast, 105 C, 1.08 V at
3e6 V/s, where the transistors drew 1.01 mA and the model's threshold is
3.17e6 V/s. On the finer grid the nine points outside the factor are all
at 5e7 V/s, at -40 and 27 C, where the gate's lag cannot reach V_on and
the detector's law fires the model from 1.6e7 to 2.5e7 V/s, while the
transistors stay under 1 mA. Of the seven points missed within the
factor, two lie at 2e7 V/s where the hold path fires before the model,
four at 2e7 V/s where the detector's law fires the model first, and one at
3e6 V/s at fast, 105 C. The map therefore stays open in signoff/pending
as model_trigger.

Three attempts are recorded.
1. The first model's law, V_set / tau_D with V_set read on a slow TRIG
   ramp at the full supply, placed the threshold at 1.6e7 to 2.7e7 V/s and
   agreed with `make sweeps` at 146 of 162 points; at the 16 others the
   transistors fired at 3e6 or 1e7 V/s while the model was quiet.
2. The set level read at the supply and anode that the ramp gives when
   TRIG peaks, as the review proposed (case T7), was not built. Section 3
   shows that no set level can place the threshold below 5e7 V/s: the
   thyristor does not set there, and the ramps fire the clamp as well with
   TRIG held at VSS.
3. The gate's lag law, fitted on the drawn clamp, beside the detector's
   law, as built. It predicts 161 of the 162 ramps of `make sweeps` and
   lies within a factor of 1.05 of the last, but on the finer grid it is
   low by up to 3.06 at nine points (table above).
A detector law with a bias-dependent tau_D, scaled from the rail's
small-signal TRIG coupling a(V) as R_D C(V) with C(V) proportional to
1 / (1 - a(V)), was also integrated offline on the block results of the
three corners, at their own temperatures and the three supplies. It read
TRIG at the top of 5e7 V/s ramps 14 to 39 % above the transistors' (against
46 to 68 % for the constant tau_D) and was not adopted.

What the model lacks is the hold path, which fires the clamp between 1e7
and 2e7 V/s wherever the gate lag alone does not, and a detector path
that follows TRIG on a fast ramp from 0 V, where C_D starts in depletion.
