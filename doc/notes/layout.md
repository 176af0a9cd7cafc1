# Layout of the drawn clamp

## 1. Structure

layout/sevrail.py draws the whole clamp as the cell sevrail. Every device is
a kit PCell made through KLayout's Python module with the w, l, ng and b of
its line in the cell netlists, and `make layout` writes
build/gds/sevrail.gds. The drawn clamp is 199.5 um by 165.5 um,
33,013 um2 (sevrail.area_um2 of `signoff run signoff/sevrail_layout.toml`).
It is drawn in four parts, which follow the devices' bodies rather than the
four blocks of the schematic, since the extracted netlist is flat.

The clamp PMOS is three rows of 200 fingers of 20 um at L = 0.5 um, in one
n-well with an n+ ring on VDD and a well tie between the rows, inside a p+
ring on VSS. Every source and drain strip carries Metal1 and Metal2 with a
column of Via1. Metal3 straps cross each row, VSS over the lower half of the
fingers and VDD over the upper half. The rails come down over the rows as
eight stripes 18 um wide, four for each rail, on Metal4, Metal5 and
TopMetal1, each tied by Via3 to its own straps. The gate bar of each row is
strapped on Metal2 and Metal3 and joins a spine of Metal4 and Metal5, 8 um
wide, down the middle of the array between the stripes. On TopMetal1 the
stripes end in two combs: the VDD comb's bar lies over the upper half of the
top row and the VSS comb's bar over the logic shelf at the bottom. The bars
are the pins.

Below the clamp lie three shelves that share one set of Metal3 tracks,
which run over the middle one:

| Part | Devices | Wells and rings |
|---|---|---|
| VDD shelf | C_D, MT, MU, IHP and the thyristor's PMOS on VDD | one n-well and n+ ring on VDD |
| capacitor band | C_G, C_T, C_W and the kick, two rows of 20 um fingers | one p+ ring, a tie between the rows |
| logic shelf | the PMOS on W, M2 on A, every small NMOS, C_FG and C_H | an n-well for W, one for A, one p+ ring for the NMOS |

The VDD shelf is drawn mirrored, so its gate bars face the clamp and its
terminals face the band. Strips on a ring's own net reach the ring on
Metal1, so that the capacitors and the sources on VDD or VSS need no wire.
Every other terminal meets its track over the band: sources and drains on
Metal2 stubs, gates on Metal4 risers. The band's gate bars are strapped on
Metal1 alone, 0.73 um wide, and fed at both ends for C_G, so that every
track and stub may cross them. The PMOS bodies of the thyristor sit at VDD,
at W and at A, so its wells stay apart. The resistors stand in two columns
beside the clamp, and their VSS ends run on Metal1 to its p+ ring. The rails
reach the rings at their outer edges through Via1 to TopVia1 stacks under
the stripes, and reach the logic shelf's VDD track through a Via3 to Via4
stack. GATE is labelled at the end of the top row, the finger farthest from
the kick, so v(xdut.gate) reads the slowest gate.

The script checks, as it draws, that no two nets' stubs or risers touch on
Metal2 or Metal4. The layout passes the kit's DRC deck, which holds LU.a,
LU.b and the wide-line spacing rules, and matches its schematic in LVS
(`signoff run signoff/sevrail_layout.toml`).

## 2. Gate lag to the farthest finger

The values below are the kit's Magic extraction values at room
temperature: 88 mohm/sq for Metal2 to Metal5, 110 mohm/sq for Metal1,
18 mohm/sq for TopMetal1, 9 ohm a cut for Via1 to Via4 and 17 ohm a contact.
Metal is about 1.28 times higher at 105 C.

| Segment | Geometry | R (ohm) |
|---|---|---|
| kick drain stubs | 20 stubs, Metal2 0.5 um by about 14 um, 10 Via2 each | 0.18 |
| GATE track | Metal3 4 um with Metal4 over the kick, half-span 18 um, fed at the centre | 0.03 |
| track to spine | 168 Via3 | 0.05 |
| spine | Metal4, Metal5 and TopMetal1, 10 um wide, 236 um | 0.29 |
| top row strap | Metal2 1.6 um, Metal3 and Metal4 1.32 um, 21 um past the spine | 0.44 |
| in all, kick to the farthest finger | | 1.0 |

The Elmore delay to the farthest finger, with the clamp gate and its
wiring (about 20 pF) spread evenly over the rows and C_G (17.6 pF) on the
track next to the kick, comes to about 13 ps: 6.8 ps in the kick's stubs,
which also carry C_G's charge, 1.8 ps to the spine, 2.9 ps along it,
0.2 ps along the top row, and 0.9 ps through the last finger's via and
contact. At 105 C it is about 16 ps, against a budget of 40 ps.

## 3. Rails at 1 A

The hand figures assume that a chip's grid feeds both buses of a rail at
their middles.

| Segment, VDD | Geometry | Drop at 1 A, 27 C (mV) |
|---|---|---|
| buses | 12.3 mohm/sq, 8 um by 222 um, a quarter of the current a half-bus | 21 |
| Via3 into the straps | 323 cuts at each of 20 strap ends | 1 |
| Metal3 straps | 9.3 um, 14.6 um lead-in and 53 um across, 0.1 A each | 11 |
| Via2 to the source strips | 22 cuts on each of 310 strips | 1 |
| strips, Via1 and contacts | Metal1 and Metal2 0.3 um, 48 Via1, 58 contacts | 4 |
| in all | | 39 |

VSS is alike, with a shorter lead-in, about 35 mV. Both rails together come
to about 75 mV at 27 C and 96 mV at 105 C, inside the 0.2 V budget.

## 4. What the extracted runs show

The extracted netlist tells a larger drop than the hand figures. Its port
VDD is the one labelled point on the left VDD bus, and the bench drives
that point alone, so the right bus is fed through the straps. A DC solution
of the extracted resistors alone (from `signoff run
signoff/sevrail_layout.toml`, room-temperature values), with 1 A from the
port into every clamp source tied together, read 0.127 ohm for VDD and
0.111 ohm for VSS. Most of that drop sits within a few micrometres of the
port point. From the kick's drains, tied together, to the far end of the top
row the same netlist reads 1.78 ohm, against 1.0 ohm by hand.

In simulation the rails cost 0.26 V at 1 A: function reads 2.65 V on the
capacitance-only netlist and 2.91 V with resistance, both at slow, 105 C,
1.32 V. That is over the 0.2 V wiring budget but inside the 0.64 ohm that
the function row leaves, and function_rc is met. The turn-on barely sees the
wiring: at hbm_peak's worst corner the gate wiring costs 24 mV and the
rails 74 mV (design note on the extracted turn-on), and the farthest finger
keeps at least 0.86 V of gate margin at every powered HBM peak.
