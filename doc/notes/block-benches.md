# Block benches

## 1. Benches

Five benches size the blocks of sevrail one at a time. Each block is loaded with the real next block, not an ideal load, and every stimulus has a source impedance and a finite edge. The benches have no rows in the specification and are run with `signoff sim`. Every figure below is a schematic figure, with the PDK's sg13_hv models and the cells' estimated wire loads, and no extraction.

The benches, their loads and their stimuli are listed below.

| Bench | Block and load | Stimulus | Figures |
|---|---|---|---|
| clamp_iv | sevrail_clamp alone, GATE on VSS | DC current sweep into VDD, 0 to 1 A, and a second clamp held at 3.3 V | v_0p5a_v, v_1a_v, r_on_ohm, i_at_3p3_a |
| driver_kick | sevrail_driver with HOLD_N on VDD, sevrail_clamp on GATE | supply at vdd through 1 Ω with 10 pF, TRIG step 0 to 1.5 V in 125 ps (100 ps 10 to 90 %) through 50 Ω | t_kick_ps, c_gate_pf, vtp_v |
| detect_tau | sevrail_detect, TRIG into sevrail_thyristor (TM on VSS) and sevrail_driver (HOLD_N on VDD) with its clamp | supply through 5 Ω, ramp from 0 V at 10^6 V/s, then a 50 mV step in 1 ns 4 µs later | trig_1e6_v, tau_ns |
| thyristor_hold | sevrail_thyristor, HOLD_N into sevrail_driver with its clamp, kick input on VSS | supply through 10 Ω that can sink, ramped to V_T0 over 4 µs, TRIG 2 V for 20 ns through 1 kΩ, supply to 0.9 V 30 ns after the set | t_hold_*_ns, with the anode at the set and the rail during the hold |
| thyristor_stiff | sevrail_thyristor, HOLD_N into sevrail_driver with its clamp | supply at vdd through 0.1 Ω, TRIG 2 V for 20 ns through 1 kΩ at 5 µs | t_hold_ns, v_off_v (the anode where G1 falls through 0.25 V), g1_after_max_v, v_a_end_v, i_end_ua |

The threshold |V_tp| in driver_kick is found as in the whole-clamp benches, on one diode-connected 20 µm by 0.5 µm clamp finger at 4 µA. The clamp gate capacitance c_gate_pf is the charge delivered into GATE up to 5 ns after the TRIG step, divided by the swing of V(VDD) − V(GATE) over the same time. In detect_tau the time constant is read on the tail of the step response, from 80 % of the peak height to 1/e of that level, so the edge does not enter it. In thyristor_hold the hold runs from the start of the set pulse to the fall of the state node G1 through 0.25 V. The kick input of the driver is held on VSS there, so that the rail holds the anode at V_T0 until the set has completed.

## 2. Results

The figures in this section are for the first circuit: a 400 um kick, no
C_G, R_U of about 20 kohm, C_T of 200 um, and estimated wire loads in the
cells. They have not been renewed for the present cells, except at the
crossings (design note on the corner crossings).

Each run was made alone from the project root with the command shown. The corners are those of the sign-off configuration, and `--at temp=` moves a corner to the other temperature.

### 2.1 Clamp

The clamp I(V) with GATE on VSS is given below. The budget is 2.9 V at 1 A at ss and 105 C.

| Command | Corner | v_0p5a_v (V) | v_1a_v (V) | r_on_ohm (Ω) | i_at_3p3_a (A) |
|---|---|---|---|---|---|
| `signoff sim signoff/sevrail.toml clamp_iv --corner tt -j 1` | tt, 27 C | 1.790 | 2.334 | 1.09 | 2.14 |
| `signoff sim signoff/sevrail.toml clamp_iv --corner slow -j 1` | slow, −40 C | 1.839 | 2.373 | 1.07 | 2.02 |
| `signoff sim signoff/sevrail.toml clamp_iv --corner slow --at temp=105 -j 1` | slow, 105 C | 1.959 | 2.632 | 1.35 | 1.58 |
| `signoff sim signoff/sevrail.toml clamp_iv --corner fast -j 1` | fast, 105 C | 1.747 | 2.319 | 1.14 | 2.15 |

The budget is met with 0.27 V to spare at slow and 105 C, which is the worst case. Hot is worse than cold at the slow corner because the mobility loss outweighs the lower threshold at 1 A.

### 2.2 Driver kick

The kick figures are given below. The budget is 250 ps at ss and −40 C.

| Command | Corner | vtp_v (V) | t_kick_ps (ps) | c_gate_pf (pF) |
|---|---|---|---|---|
| `signoff sim signoff/sevrail.toml driver_kick --corner tt -j 1` | tt, 27 C | 0.646 | 301 | 16.9 |
| `signoff sim signoff/sevrail.toml driver_kick --corner slow -j 1` | slow, −40 C | 0.774 | 382 | 14.9 |
| `signoff sim signoff/sevrail.toml driver_kick --corner fast -j 1` | fast, 105 C | 0.492 | 254 | 19.1 |

The budget is missed by 132 ps at slow and −40 C, and the fast corner only just misses it as well.

### 2.3 Detector

The detector figures are given below. The budgets are a time constant of 24 to 61 ns over the corners (bcs at 105 C, wcs at −40 C) and at most 0.06 V on TRIG on a 10^6 V/s ramp.

| Command | Corner | tau_ns (ns) | trig_1e6_v (V) |
|---|---|---|---|
| `signoff sim signoff/sevrail.toml detect_tau --corner tt` | tt, 27 C | 41.0 | 0.039 |
| `signoff sim signoff/sevrail.toml detect_tau --corner slow` | slow, −40 C | 56.4 | 0.051 |
| `signoff sim signoff/sevrail.toml detect_tau --corner fast` | fast, 105 C | 27.0 | 0.026 |
| `signoff sim signoff/sevrail.toml detect_tau --corner slow --at temp=105` | slow, 105 C | 40.2 | 0.038 |
| `signoff sim signoff/sevrail.toml detect_tau --corner fast --at temp=-40` | fast, −40 C | 38.1 | 0.036 |

These figures are for R_D of 5.1 um and the final test pull-up (300 um). The first cut, with R_D of 5.6 um, read 61.4 ns at slow and −40 C and missed the upper bound by 0.4 ns (design note on the detector time constant). Both budgets are now met at every corner. The TRIG loads add 6 to 10 % to the time constant but nothing to the ramp level, which is R_D·C_D times the ramp rate.

### 2.4 Thyristor

These figures are for R_P and R_K drawn folded (b = 4 and b = 9), which adds 2 to 3 % to both, and for the final set device (1 um by 1 um). The hold against the anode start voltage V_T0 is given below, with one column for each of t_hold_1p32_ns to t_hold_3p0_ns. The budget for the hold is 0.8 to 2.5 µs.

| Command | Corner | 1.32 V (ns) | 2.0 V (ns) | 2.5 V (ns) | 3.0 V (ns) | Rail during hold (V) |
|---|---|---|---|---|---|---|
| `signoff sim signoff/sevrail.toml thyristor_hold --corner tt` | tt, 27 C | 701 | 1172 | 1429 | 1641 | 0.777 |
| `signoff sim signoff/sevrail.toml thyristor_hold --corner fast --at temp=-40,105` | fast, −40 C | 655 | 1086 | 1320 | 1513 | 0.769 |
| same run | fast, 105 C | 564 | 869 | 1036 | 1173 | 0.702 |
| `signoff sim signoff/sevrail.toml thyristor_hold --corner slow --at temp=-40,105` | slow, −40 C | 802 | 1466 | 1828 | 2126 | 0.836 |
| same run | slow, 105 C | 720 | 1189 | 1446 | 1657 | 0.771 |

In every run G1 sat below 0.1 mV before the set and the anode stood at V_T0 at the set. The rail during the hold sits below 0.9 V because the latched clamp draws 6 to 20 mA through the 10 Ω source.

The log law t_hold = τ_T·ln(V_T0/V_off) fits every corner to within 6 ns. The fitted parameters below are taken from the 1.32 V and 3.0 V points, and the 2.0 V and 2.5 V points check them.

| Corner | τ_T (ns) | V_off (V) | Hold at 1.6 V (ns) | Hold at 3.3 V (ns) |
|---|---|---|---|---|
| tt, 27 C | 1145 | 0.716 | 921 | 1750 |
| fast, −40 C | 1046 | 0.706 | 856 | 1613 |
| fast, 105 C | 741 | 0.617 | 707 | 1244 |
| slow, −40 C | 1612 | 0.803 | 1112 | 2279 |
| slow, 105 C | 1142 | 0.703 | 939 | 1766 |

The budget is met for V_T0 of 2.0 V and above at every corner. It is missed at V_T0 = 1.32 V at every corner, down to 564 ns at fast and 105 C.

### 2.5 Thyristor with the present anode feed

These figures are for the present thyristor, with the anode feed gated by FG, the recharge feed and C_T of 240 um (design note on stiff-supply release). thyristor_hold was run on the schematic with `signoff sim signoff/sevrail.toml thyristor_hold --schematic --corner tt,slow,fast --at temp=-40,105`, and once more at tt, 27 C.

| Corner | 1.32 V (ns) | 2.0 V (ns) | 2.5 V (ns) | 3.0 V (ns) | Rail during hold (V) |
|---|---|---|---|---|---|
| tt, 27 C | 856 | 1259 | 1353 | 1430 | 0.777 |
| tt, −40 C | 919 | 1178 | 1244 | 1327 | 0.804 |
| tt, 105 C | 808 | 1272 | 1411 | 1501 | 0.738 |
| fast, −40 C | 799 | 918 | 970 | 1029 | 0.769 |
| fast, 105 C | 698 | 1019 | 1113 | 1175 | 0.702 |
| slow, −40 C | 979 | 1427 | 1517 | 1632 | 0.836 |
| slow, 105 C | 876 | 1478 | 1679 | 1809 | 0.771 |

G1 sat below 0.1 mV before every set. Above 2 V the hold grows more slowly than the log law of section 2.4. When the rail falls after the set, XWA lifts the well node W to A, and C_W (about 1.7 pF) takes its charge from C_T (about 5.2 pF), so the anode starts lower than V_T0. The hold stays within 0.8 to 2.5 µs from 2.0 V up at every corner, and misses the floor from 1.32 V at fast (698 and 799 ns). The whole-clamp hbm bench, which reaches the anode that a 1.5 kV discharge gives, holds 888 ns or more on the extracted clamp (row hbm_hold).

thyristor_stiff holds the rail at 1.32 V through 0.1 Ω and shows the pair letting go by C_T's own charge. Its figures are given in the design note on stiff-supply release.

## 3. Budgets missed

The changes below were proposed from these runs. Only the detector change has been made.

**Kick.** Under this stimulus the 50 Ω source charges the gate of the kick, and that edge sets most of the delay. A scratch copy of the driver, run directly in ngspice at slow and −40 C, gave 358, 363 and 391 ps with the kick at 600, 800 and 1200 µm, so widening the kick alone does not help. With TRIG driven from 1 Ω the 400 µm kick gave 291 ps and a 600 µm kick 247 ps, and with TRIG stepping to 2.5 V through 50 Ω the 400 µm kick gave 187 ps. In the clamp TRIG is driven by C_D, not by 50 Ω. The kick should therefore be judged against the TRIG swing and source that the cdm bench shows. In the whole clamp the cdm bench reads 106 to 121 ps from the CDM step to the clamp's threshold at the slow corner and −40 C (`signoff sim signoff/sevrail.toml cdm --corner slow`), so the 400 µm kick is kept. The block budget stays missed under the 50 Ω stimulus of this bench.

**Detector.** The first cut spanned 29.4 to 61.4 ns. R_D was then shortened from 5.6 µm to 5.1 µm, and section 2.3 gives the figures after that change.

**Thyristor.** The hold misses its floor only at V_T0 = 1.32 V, an anode that starts at the supply. The anode clip near 1.6 V described in sevrail architecture, section 3, is not in sevrail_thyristor, so V_T0 follows the stress up to the peak rail. With a clip, the fits above give 707 to 1112 ns at 1.6 V, and raising R_P·C_T by about 15 % would put the hold at about 820 to 1280 ns. That change needs the clip, because without it a 3.3 V anode would hold for about 2.6 µs at slow and −40 C. The locked rows do not bind the hold from a 1.32 V anode (the test pulse keeps TRIG high for its whole 2 µs), so this change is left for a later cut. The whole-clamp hbm and tlp benches give the V_T0 that each stress really reaches.

## 4. Other observations

The clamp gate presents 15 to 19 pF over the core supply swing, about half the 31 to 35 pF of the budget table (sevrail architecture, section 4). That figure is the inversion capacitance, while over a 1.1 V swing the clamp is only just past threshold and much of the swing is in depletion. The kick moves less charge than planned, and the release through R_U should be faster than the 600 ns stated in the driver cell. In a waveform print of the thyristor_hold deck at slow and 105 C (V_T0 = 3.0 V), GATE still took about 0.9 µs to rise from 0 to 0.53 V on release, well above the 200 ns floor. The fast and hot release is read by the tlp and testmode benches.

During the TRIG edge GATE first rises by about 35 mV through the kick's gate-drain overlap before it falls. In driver_kick the rail droops by about 60 mV through the 1 Ω source once the clamp conducts at V_SG near 1 V.
