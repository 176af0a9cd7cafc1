# Model of the clamp

## 1. Equations

model/sevrail_model.py integrates the rail, the detector output TRIG, the
clamp gate and the HBM network in time, by fourth-order Runge-Kutta with
1 ps steps over the edge, 5 ps to 150 ns and 10 ps after that. Each step
is cut into substeps so that no substep exceeds the rail's time constant
with the clamp on (its capacitance over the clamp's conductance), because
a fixed step went unstable on a stiff rail. The equations are those of the
datasheet's model section.

The clamp current is read from the clamp's I(V) with GATE and drain on
VSS, taken at V_SG = V - V_G. A clamp whose drain sits at VSS and whose
gate is partly up is then in saturation, and the table's point at the same
V_SG is its current to within the channel-length modulation.

The driver's current is a table over TRIG and GATE, once with HOLD_N high
(kick and pull-up) and once with HOLD_N low (kick and hold pull-down). The
model changes from the first to the second when TRIG first reaches V_set,
and back when the thyristor's hold ends. The anode feed ties the anode to
the rail while TRIG is high, so the hold starts when TRIG falls back through
V_set after the set, from an anode voltage equal to the rail at that moment,
and lasts tau_T ln(V_T0 / V_off). V_set stands in for the threshold of the
feed's NOR gate, which is not fitted: both are one hv NMOS against a
pull-up, but their thresholds are not the same, so the model's
on-time is printed but judges nothing.

## 2. Parameters

The command bench (model/bench.py, the bench model of signoff/sevrail.toml)
runs these decks at each corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. No result passes between benches or runs, and nothing is
cached.

| Deck | Blocks | Gives |
|---|---|---|
| model/decks/clamp_iv.sp | clamp | I(V), GATE on VSS, 0 to 4 V |
| model/decks/driver.sp | driver and clamp, extracted GATE and TRIG loads | sink current over TRIG 0 to 3 V and GATE 0 to 3 V, HOLD_N high and low |
| model/decks/gate_charge.sp | driver and clamp, extracted GATE loads | C_G from the charge of a VDD-to-VSS gate swing |
| model/decks/set_level.sp | thyristor, driver, clamp | V_set, TRIG at which HOLD_N falls on a 0.1 V/us TRIG ramp |
| benches/detect_tau.sp | detector with its loads | tau_D |
| benches/thyristor_hold.sp | thyristor, driver, clamp | hold from anodes at 1.32, 2.0, 2.5 and 3.0 V, fitted to tau_T ln(V_T0 / V_off) |
| model/decks/rail_ac.sp | whole drawn clamp | C_R, k and a at 100 MHz, biases 0 to 4 V |
| benches/hbm.sp | whole drawn clamp | the transistors' peak and on-time, unpowered and at the corner's supply |

The rail's capacitance and couplings come from the drawn clamp rather than
the schematic blocks, because the schematic's single clamp instance couples
its gate to VDD differently from the 600 drawn fingers (design review,
case D1). Its operating point is started with the thyristor reset (G1 at
VSS, GATE at the rail), and the bench fails on any bias whose G1 reads
above 0.1 V, because at slow and 2.5 V the unconstrained operating point
settled in the set state and read a rail capacitance of -510 pF.

The bench exits non-zero when a deck fails, a measure that is not allowed
to fail fails, a table is missing or garbled, or a fit cannot be made
(fewer than two hold points, a hold that falls with the anode voltage, a
clamp that does not reach 1 A within 4 V). tests/test_model.py tests the
fits, the integration (a 1 ohm clamp against the series RLC's exact current
peak of 0.915 A at 17.9 ns, and a 2 ohm clamp at twice the voltage), the
readers and the deck preparation.

## 3. Results

`signoff run signoff/sevrail.toml` on this tree gave the figures of the
datasheet's model section. The largest error on the peak was 2.2 % (fast,
1.32 V), against the row's 10 %. The unpowered peaks agree within 0.1 %,
because they fall at the network's current peak with the gate already at
VSS, where the clamp's own I(V) decides. The powered peaks come at the
edge, within 1 ns, and depend on the rail's capacitance, the gate's
coupling and the kick. The model reads them 1.1 to 2.2 % low.

The model's on-time differs from the transistors' by -17 % to +35 %. The
unpowered on-time ends when the decaying rail falls back under the clamp's
threshold, which in the model also depends on when its estimated hold
releases the gate. The powered on-time ends with the thyristor, whose anode
start voltage the model only estimates, and reads 11 to 12 % short.

With the planted fault tests/faults/kick_gate_grounded.patch the model's
own peak rises to 4.1 to 4.2 V, and the own row model_hbm_peak fails.

## 4. Trigger map

`make model-map` runs the detector and set-level decks at each corner, at
supplies of 1.08, 1.2 and 1.32 V and at -40, 27 and 105 C (model/map.toml,
bench trigger), computes the slowest 0-to-vdd ramp whose TRIG reaches
V_set, and draws it with the transistor ramps of `make sweeps` on top
(doc/trigger_map.png). It needs build/sweeps/ramp.log from `make sweeps`.

The run on the former layout (`make model-map`, after the sweeps of the
design note on the sweeps) gave thresholds of 1.6e7 to 2.7e7 V/s over the
27 points. The transistors set the thyristor from 1e7 V/s at every point
and from 3e6 V/s at 105 C, so the model and the transistors agreed at 127
of the 162 ramp points, and at every point where they differed the model
was quiet and the transistors set, 1.6 to about 9 times below the model's
threshold. On the compact layout the transistors set less readily at
1e7 V/s, and the same run gives 146 of 162, the model again quiet at the 16
that differ and 1.8 to 9.0 times too high there (design note on the
sweeps, section 5).
Its trigger law holds TRIG to the detector alone, tau_D r, and so misses
whatever lowers the set level on a slow rail ramp. That cause has not been
found. The map therefore does not stand in for the transistor sweep, which
is the figure for the datasheet, and the model's trigger part is not
judged by any row.
