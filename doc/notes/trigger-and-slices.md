# One trigger and four slices

## 1. The split

sevrail is now two drawn cells. The trigger (sevrail_trigger) holds the
detector and the thyristor, which carry nearly all the capacitors, and is
drawn once. A slice (sevrail_slice) holds one quarter of the clamp, a 3 mm
PMOS, with its own driver. The compact macro sevrail places the trigger and
four slices, which share TRIG and HOLD_N.

Every device of the slice's driver is a quarter of the one-clamp driver,
so four slices load TRIG and HOLD_N as the one driver did, and each GATE
keeps the release slew of the one clamp (R_U four times longer against a
quarter of the gate capacitance).

| Device | One clamp | Slice |
|---|---|---|
| clamp XMC | 12 mm, 600 fingers | 3 mm, 160 fingers of 18.75 um |
| kick XMK | 800 um, 40 fingers | 200 um, 20 fingers of 10 um |
| C_G XCG | 800 um x 5 um | 200 um x 5 um |
| hold inverter XIHP, XIHN | 4 um, 2 um | 1 um, 0.5 um |
| hold pull-down XMD | 20 um | 5 um |
| C_H XCH | 20 um x 5 um | 5 um x 5 um |
| pull-up switch XMU | 16 um | 4 um |
| R_U XRU | rhigh 1 um x 10 um | rhigh 1 um x 40 um, in six segments |

The finger counts of the clamp and the kick follow the slice's floor plan
(layout note, section 1). The inverter is scaled with the rest although
the architecture names only the devices on GATE, because C_H must keep its
ratio to XIHP: XIHP charges H at power-up, and C_H holds H low while the
thyristor's buffer still reads set. The thyristor's output stage XB2P and
XB2N is doubled to 4 um and 2 um, to drive four slices' hold inverters and
a HOLD_N bus of up to three 1 mm Metal2 segments (about 0.32 pF). The
start-up capacitor C_HN from HOLD_N to VDD was added later for the
network's power-up ramp (design note on the network, section 5).

## 2. Measuring the whole clamp

Nothing that measured the whole clamp measures one slice.

- The block benches clamp_iv, driver_kick, detect_tau, thyristor_hold and
  thyristor_stiff load four slices. driver_kick prints the latest of the
  four gates to pass |V_tp| and the sum of their gate capacitances.
- The decks that read the clamp gate (hbm, cdm, tlp, testmode, ramp_tm)
  read all four through benches/gates.inc, which forms the least of the
  four margins V(VDD) - V(GATE) at every time point. That margin passes
  |V_tp| with the latest slice and falls with the first, so the turn-on is
  the latest slice's, and the hold and the margin at 600 ns are the
  weakest slice's. release.inc counts the falls of each slice and prints
  the count that strays furthest from one (gate_falls), with each slice's
  own count beside it. tests/test_bench_measures.py feeds the includes one
  late or double-falling slice, in both places.
- The model's block decks for the clamp, the driver and the gate charge
  hold one slice. model/sevrail_model.py counts the slices that the top
  netlist places (slice_count), and the model bench scales the clamp's
  current, the driver's sink current and C_G by that count. Its rail and
  ramp-lag decks run the whole macro and read the four gates.

signoff renames the inner nets of an extracted cell where the deck places
that cell itself (v(xdut.xthy.g1) becomes v(xdut.xthy_g1)), but not below
a wiring-only level that it does not extract. The trigger sits under the
top level sevrail, so the decks probe G1 by its extracted name,
v(xdut.xtrg.xthy_g1), and run only on the drawn trigger. The model's own
runner (model/runs.py) renames below any extracted instance, so its decks
keep the schematic names.

## 3. The cells alone

Each drawn cell has its own configuration with DRC, LVS, its area and one
row on the cell alone, on its netlist with wiring resistance (`signoff run
signoff/sevrail_slice.toml`, `signoff run signoff/sevrail_trigger.toml`).

| Row | Bench | Limit | Figures |
|---|---|---|---|
| slice_rail | one slice, 0.25 A for 100 ns, TRIG at the rail, HOLD_N idle | at most 3.3 V | 2.45 to 2.50 V, worst at slow |
| trigger_hold | trigger alone, a 100 ns TRIG pulse with the rail lifted to 2.5 V, HOLD_N loaded with 0.1 pF | at least 800 ns | 1586 ns at fast, 2095 ns at tt, 2787 ns at slow |

The architecture's hold budget is 0.8 to 2.5 us. The drawn trigger holds
2.79 us at slow, over the budget's upper end, as the one clamp already did
at ff devices with wcs passives (2.78 us, the comment on C_T). The budget's
upper end is there for the release, and the release rows of the whole
clamp, which run the same thyristor on the drawn trigger, are met (README,
section 2). Narrowing the spread would need a smaller C_T, and the
one-clamp hold at fast, -40 C, unpowered (888 ns) leaves about 10 % above
the budget's lower end, so C_T alone cannot bring both ends in.

## 4. A weak unpowered discharge at fast, -40 C

At 250 V unpowered, fast, -40 C, the one clamp's thyristor did not set and
the rail rose slowly to 2.83 V late in the run. The split clamp does the
same. A copy of benches/hbm.sp that saves the thyristor's nodes, run on the
drawn trigger and slices with capacitance at fast, -40 C, unpowered (not
kept), shows the cause:

- The clamp holds the rail at 1.1 to 1.3 V while the discharge's 0.17 A
  flows, and the anode feed follows that rail, so the anode reaches only
  0.8 V after 10 ns and 1.06 V after 20 ns.
- TRIG peaks at 1.06 V after 1.5 ns and falls below the set level (0.59 V
  at fast) after about 10 ns. The set device pulls K down to 0.25 V, but
  with the anode under 0.8 V, M2 sees less than its |V_tp| and G1 stops at
  0.385 V, under the 0.5 V that the benches read as set. Once TRIG falls,
  R_K lifts K and the pair lets go.
- The kick and C_G hold the clamp on alone for 520 to 605 ns. The
  generator then still drives its last few volts behind 1.5 kohm, and with
  no load on the unpowered rail they share their charge between the 100 pF
  and the rail's own capacitance, so the rail creeps up over microseconds.

| HBM level | Set | Clamp on | Rail at the end of the run |
|---|---|---|---|
| 150 V | no | 522 ns | 2.59 V at 10 us |
| 200 V | no | 563 ns | 2.75 V at 10 us |
| 250 V | no | 595 ns | 2.86 V at 10 us |
| 260 V | no | 600 ns | 2.91 V at 20 us |
| 270 V | no | 606 ns | 2.92 V at 20 us |
| 280 V | no | 606 ns | 2.94 V at 20 us, rising 1.4 mV/us |
| 290 to 750 V | yes, 6 to 20 ns into the stress | 650 to 790 ns | peak during the stress, 1.43 to 1.59 V |

The creep stays under the 3.3 V of hbm_peak at every level, because the
pair sets from about 290 V on and then holds until the generator is spent.
On the schematic the pair sets at 250 V (at 9.5 ns), so the drawn trigger's
wiring capacitance on the anode and G1 moves the edge. This is not a design
fault against the rows, and the circuit was left as it is. A stiffer feed
(a wider XMR) would let the anode follow the rail sooner, but it loads FG
and W, which the release cases T1 to T6 of the design review size.
