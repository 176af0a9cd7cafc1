# Sense cell

## 1. Circuit

The sense cell (sevrail_sense) is placed beside every slice that does not
abut the trigger, and lets a fast rise of its own rail lift TRIG, so that a
zap at a far pad sets the thyristor even when the trigger's own rail is
held by the board's decoupling. It contains a detector of its own, an
inverter and a pull-up, all on the local rails.

The ports are listed below.

| Port | Function |
|---|---|
| VDD | local core supply, beside the slice's own VDD |
| VSS | local ground, beside the slice's own VSS |
| TRIG | the trigger's bus, driven high through the pull-up |

In normal operation R_S holds the detector node SD at VSS, the inverter
holds SN at VDD and the pull-up XSPU is off, so the cell draws only
leakage. When the local rail rises fast, C_S carries SD up with it, the
inverter pulls SN to the local VSS, and XSPU lifts TRIG with the whole
local rail as its V_SG. The trigger's thyristor sets, HOLD_N holds every
slice, and TRIG falls back through the trigger's R_D once SD has decayed
below the inverter's threshold.

## 2. Devices

Every device whose gate can see the clamped rail keeps L at least 0.5 um
(PMOS) or 0.6 um (NMOS). The devices and their sizes are given below.

| Device | Size | Reason |
|---|---|---|
| C_S, XSC | hv PMOS 20 um by 5 um, 2 fingers, about 0.44 pF in inversion | about 30 times the inverter's gate on SD, so SD follows about 0.97 of a fast step |
| R_S, XSR | rhigh 0.5 um wide, 4 segments of 6.3 um (b = 3), about 70 kohm | tau of 41 ns at tt, 27 C (31 ns at fast, 105 C and 69 ns at slow, -40 C), near the trigger's detector; a 1e6 V/s ramp lifts SD by 31 to 69 mV |
| XSIP | hv PMOS 0.5 um by 5 um | weak, so the threshold sits near the NMOS's Vth on any rail |
| XSIN | hv NMOS 8 um by 0.6 um | about 450 times the drive of XSIP, scaled from the saturation currents at 2.9 V of the first sizing (section 6) |
| XSPU | hv PMOS 30 um by 0.5 um, 3 fingers of 10 um | 2.0 to 4.2 mA into TRIG through three 44 ohm bus segments, 6.6 to 14.5 pC in the first 5 ns |

The devices hold about 135 um2 of gate and resistor body. The drawn cell
measures 36.21 um by 16.94 um, 613 um2 with its rings (layout note,
section 1.4).

The inverter's threshold had to lie between the detector's response to
the two steps of the rows. SD follows 0.97 of the step, so a 0.5 V step
lifts it to 0.49 V and a 1.3 V step to 1.26 V, while the hv NMOS's Vth
runs from 0.50 V (fast, 105 C) to 0.73 V (slow, -40 C). With the NMOS far
stronger than the PMOS the threshold tracks Vth, and does not rise with
the lifted rail. A 30 um pull-up was kept within the budget's 20 to 35 um.
On scratch copies of the sense_lift deck (schematic, all 12 conditions,
not kept), 20 um set within 11.2 ns on the 1.3 V step and 17.4 ns on a
0.95 V step, against 8.75 ns and 15.8 ns at 30 um. At 40 um the heavier SN
made the 0.95 V step slower at slow, -40 C (20.4 ns).

## 3. Rows of the cell

The rows of signoff/sevrail_sense.toml load TRIG with the trigger, four
slices and three TRIG and HOLD_N bus segments, with the trigger's and the
slices' rail held at vdd behind 0.1 ohm, sinking as well as sourcing. The
sense cell sits at the far end of the bus on a rail of its own, which rises
with the supply and is stepped 5 us later. The table gives each row's worst
figure over the three corners, 1.08 and 1.32 V, -40 and 105 C.

| Row | Limit | Worst, schematic | Worst, sense cell and trigger *rc* |
|---|---|---|---|
| sense_lift | at most 20 ns | 8.40 ns (slow, 105 C, 1.08 V) | 11.34 ns (slow, 105 C, 1.08 V) |
| sense_quiet_trig | at most 0.3 V | 0.71 mV (slow, -40 C, 1.08 V) | 0.95 mV (slow, -40 C, 1.08 V) |
| sense_quiet_set | at most 0.5 V | 0.048 mV (fast, 105 C, 1.32 V) | 0.076 mV (fast, 105 C, 1.32 V) |

The schematic figures come from `signoff sim signoff/sevrail_sense.toml
sense_lift sense_quiet --schematic --samples 0 -j 2`, the others from
`signoff run signoff/sevrail_sense.toml -j 3` (SIGNOFF PASS), with the
sense cell and the trigger extracted with wiring resistance and the slices
schematic.

Where the deck places the trigger itself, signoff renames its inner nets
once extracted, so the deck's probe v(xtrg.xthy.g1) reads
v(xtrg.xthy_g1) on the drawn trigger and needs no change.

### 3.1 Least step that fires

The step of the local rail was lowered to find where the sense stops
setting the thyristor within the 100 ns run (`signoff sim
signoff/sevrail_sense.toml sense_lift --schematic --samples 0 -j 3 --at
vstep=0.6,0.7,0.8,0.9,1.0 --at vdd=1.08,1.32 --at temp=-40,105`, 1 ns
edges).

| Step | Conditions that set | Slowest set |
|---|---|---|
| 0.6 V | none of 12 | |
| 0.7 V | none of 12 | |
| 0.8 V | 5 of 12, at fast and tt, 105 C and at fast, -40 C, 1.08 V | 21.0 ns (tt, 105 C, 1.32 V) |
| 0.9 V | 12 of 12 | 19.7 ns (slow, -40 C, 1.32 V) |
| 1.0 V | 12 of 12 | 11.5 ns (slow, 105 C, 1.08 V) |
| 1.3 V | 12 of 12 | 8.40 ns (slow, 105 C, 1.08 V) |

The quiet row's 0.5 V lies 0.2 V under the least step that fires, and the
lift row's 1.3 V lies 0.4 V over the step that fires at every condition.

## 4. Planted fault

tests/faults/sense_pullup_gate_high.patch ties XSPU's gate to VDD, so every
sense instance loses its pull-up. On a scratch copy with the patch applied,
`signoff sim signoff/sevrail_sense.toml sense_lift --schematic --samples 0
-j 2` misses the row at 12 of 12 conditions, each at 100 ns (the run's
length, where G1 never passes 0.5 V), with TRIG at the trigger below
1.3 mV. In the fault check of `signoff run signoff/sevrail_sense.toml`,
with the layout redrawn from the patched cell and extracted (*rc*), it
misses at 12 of 12 as well (`.ci/run` of commit 76adb84).

## 5. The network with sense cells

benches/network.inc places a sense cell beside slices 2, 3 and 4, the far
one on the far slice's own pin nets, and signoff/sevrail_network.toml
lists the sense cell with its layout and wiring resistance. The table
gives every network row's worst figure.

| Row | Limit | Worst, *rc* |
|---|---|---|
| network_hbm_peak | at most 3.3 V | 3.005 V (slow, 105 C, 0 V) |
| network_kick_gate | at most 0.6 V | 0.043 V (slow, 105 C, 1.32 V) |
| network_hold_margin | at least 0 V | 0.151 V (fast, -40 C, 0 V) |
| network_cdm_on | at most 500 ps | 149 ps (slow, 0 V) |
| network_release_stiff | at most 5 us | 2.75 us (slow) |
| network_ramp_quiet | at most 1 mA | 0.278 mA (fast, 105 C, 1.08 V, 1e6 V/s) |
| network_decap_hold_margin | at least 0 V | 0.276 V (slow, -40 C, 1.08 V, 1 ohm) |
| network_decap_peak | at most 3.3 V | 2.705 V (slow, 105 C, 1.32 V, 1 ohm) |

The figures come from `signoff run signoff/sevrail_network.toml` in
`.ci/run` of commit 76adb84 (SIGNOFF PASS), with the trigger, the slices
and the sense cells extracted with wiring resistance. The second sizing
(section 6.2) gave the same figures within 5 mV, 1 ps and 0.1 us, except
network_decap_peak (2.764 V).

The far sense cell lifts TRIG at the far kick from the first nanosecond of
the far zap, so the kicked far gate reads 0.043 V at 5 ns, against 0.480 V
without sense cells (design note on the network, section 2). The planted
bench faults of the network are still caught: with the far TRIG input
grounded, network_kick_gate misses at 12 of 12 (1.049 to 1.944 V), and
with the far HOLD_N input high, network_hold_margin misses at 18 of 18
(-0.442 to -0.168 V). Their patches were rebased on the new network.inc.

### 5.1 TRIG after the release

network_hbm prints trig_after_v, the higher of TRIG at the trigger and at
the far kick, each against its own VSS, from the thyristor's reset (or
300 ns into the stress, if later) to the end of the run. Behind 0.1 ohm it
reads at most 3.8 mV on the schematic and 4.4 mV on *rc* (fast). Behind 10 ohm, at 0, 1.08 and 1.32 V, -40 and
105 C and every corner (`signoff sim signoff/sevrail_network.toml
network_hbm --schematic --samples 0 -j 2 --at vdd=0,1.08,1.32 --at
temp=-40,105 --at rsup=10 --at trun=10e-6`), it reads at most 0.084 V at
fast, -40 C, 1.32 V. The same runs on a scratch copy without the sense
cells read 0.083 V there, so the figure comes from the trigger's own
detector as the rail steps back up at the release, and the sense cells add
under 1 mV.

### 5.2 Test mode

The network_testmode record (`signoff sim benches/network.toml
network_testmode --schematic --corner tt,slow,fast --samples 0 -j 2 --at
vdd=1.08,1.32 --at temp=-40,105 --at rsup=10,0.1`) reads a sink current of
15.96 to 190.8 mA, a longest release of 1.93 us and one far gate fall in
every run. On a scratch copy without the sense cells the same runs give the
same sink currents and far gate margins, and releases within 4 ns, so the
sense cells take no part in test mode.

## 6. Earlier sizings

### 6.1 First cut

The first netlist had an inverter of a 2 um by 0.5 um PMOS over a 1 um by
1 um NMOS. On the lift it never set the thyristor: G1 stayed under 0.5 V
at all 12 conditions. TRIG at the trigger peaked at 0.52 V at slow, -40 C,
1.08 V, 0.23 V at tt and 0.10 V at fast there, and about 1 mV elsewhere. SD reached 1.25 to 1.27 V, but with
the PMOS the stronger device the inverter's threshold on a rail lifted to
2.4 to 2.6 V lay above that, so SN fell by at most 1.6 V and XSPU stayed
nearly off. Swapping the ratio (XSIN 4 um by 0.6 um, XSIP 0.5 um by 2 um)
put the threshold near the NMOS's Vth, and R_S was shortened from 7.5 um to
6.3 um a segment, which brought tau at tt, 27 C from 48 ns to 41 ns.

### 6.2 Far zap at ss devices with bcs passives

The second sizing had XSIN 4 um by 0.6 um and XSIP 0.5 um by 2 um, about
90 times the drive. With it every row of the sense cell and of the network
was met at the three corners, the decoupled rows included (design note on
the network, section 6.2). At the crossing of ss devices with bcs
passives, -40 C, behind 0.1 ohm, the far zap with the trigger's pad
decoupled did not set the thyristor (`signoff sim benches/network.toml
network_decap --corner slow_fastpass`, *rc*): TRIG at the trigger peaked at
0.331 V (1.08 V) and 0.183 V (1.32 V), G1 at 0.04 V, and the far gate's
margin at 600 ns less V_tp read -0.716 and -0.854 V. The schematic gave the
same (0.360 and 0.209 V of TRIG). The far rail steps by only about 1.1 V
there, the sense then turns XSPU on only in part, and bcs passives shorten
R_S, so SD falls back sooner.

Four changes were run on the schematic at that point (1.08 and 1.32 V).
The table gives the far gate's margin less V_tp at 600 ns.

| Change | 1.08 V | 1.32 V |
|---|---|---|
| second sizing | -0.640 V | -0.839 V |
| XSIP 5 um long | 0.184 V | -0.392 V |
| XSIP 5 um long and XSIN 8 um | 0.207 V | 0.486 V |
| R_S 9 um a segment (tau about 58 ns) | 0.190 V | 0.486 V |
| both of the last two | 0.230 V | 0.486 V |

The third was adopted, because it keeps tau near the trigger's 40 ns. It
moves the least step that fires from 1.0 V to 0.9 V at slow, -40 C, and
no step of 0.7 V fires anywhere (section 3.1).

## 7. Not yet run

The sense cell's rows run with the slices as schematic loads. No sense
cell beside the trigger's own slice, no stress at a pad between slices
and no mismatch sample of the sense cell was run. The records of `make
network` with the sense cells are in the design note on the network,
section 4.
