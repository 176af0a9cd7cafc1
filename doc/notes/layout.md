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
Metal2 or Metal4. A gate tied to a rail, as three of the planted faults do,
meets a VDD or VSS track that spans its rail's stripes. In the first
drawing such a track ran only the length of its stubs and floated, so the
fault's layout failed LVS, its extracted nets kept no schematic names, and
its rows found no G1 to probe. The layout passes the kit's DRC deck, which holds LU.a,
LU.b and the wide-line spacing rules, and matches its schematic in LVS
(`signoff run signoff/sevrail_layout.toml`).

## 2. Gate lag to the farthest finger

The values below are the kit's Magic extraction values at room
temperature: 88 mohm/sq for Metal2 to Metal5, 110 mohm/sq for Metal1,
18 mohm/sq for TopMetal1, 9 ohm a cut for Via1 to Via4 and 17 ohm a contact.
Metal is about 1.28 times higher at 105 C. The clamp's gate and its wiring
(about 20 pF) are taken as spread evenly over the three rows.

| Segment | Geometry | R (ohm) | Elmore share (ps) |
|---|---|---|---|
| kick drains | 20 strips, Metal2 0.5 um over Metal1, up to the GATE track near their top | 0.04 | 1.4 |
| GATE track | Metal3 2 um, 16 um each way from the spine to the ends of the kick | 0.12 | 2.3 |
| track to spine | 68 Via3 | 0.13 | 2.6 |
| spine to the first row | Metal4 and Metal5, 8 um wide, 56 um | 0.31 | 6.2 |
| spine on to the top row | two steps of 22.5 um | 0.25 | 2.5 |
| spine into the top row | 51 Via3 | 0.18 | 1.2 |
| top row strap | Metal2 1.6 um and Metal3 1.32 um, 84 um from the spine to the end | 2.53 | 4.2 |
| last finger | Via1 and contact | | 0.9 |
| in all | | | about 21 |

At 105 C the lag is about 27 ps, against a budget of 40 ps. The row straps
are longer than in a narrow array and carry a fifth of the lag, and the
spine has no TopMetal1, since the VDD comb's bar lies over the top row. C_G
hangs on the same GATE track at up to 70 um from the kick, about 3 ohm away
on Metal3 for its farthest quarter; that time constant, about 16 ps, is
short against a CDM edge.

## 3. Rails at 1 A

The hand figures assume that a chip's bus feeds each comb's bar along its
outer edge.

| Segment, VDD | Geometry | Drop at 1 A, 27 C (mV) |
|---|---|---|
| stripes | TopMetal1 and Metal5 (and Metal4 over the rows), 18 um wide, 0.25 A each, 10 to 55 um from the bar | 3 |
| Via3 into the straps | 152 cuts in a 4 um patch, four stripes on each of three straps | 5 |
| Metal3 straps | 9.3 um, up to 12 um from a stripe to the fingers between | 1 |
| Via2 to the source strips | 22 cuts on each of 300 strips | 1 |
| strips, Via1 and contacts | Metal1 and Metal2 0.3 um, 48 Via1, 58 contacts | 4 |
| in all | | 14 |

VSS is alike but reaches the rows from its bar under the logic shelf, 80 to
125 um below them on TopMetal1 and Metal5 alone, which adds about 17 mV.
Both rails together come to about 45 mV at 27 C and 58 mV at 105 C, inside
the 0.2 V budget.

## 4. What the extracted runs show

The extracted netlist has one port point for each rail, the centre of its
comb's bar, which the bench drives, so the bar itself carries the current
sideways to the outer stripes. In simulation the rails and gate wiring cost
0.13 V at 1 A: function reads 2.65 V on the capacitance-only netlist
(`signoff run signoff/sevrail.toml`) and function_rc 2.77 V with resistance
(`signoff run signoff/sevrail_layout.toml`), both at slow, 105 C, 1.32 V,
against 0.26 V on the former, narrow layout. That is inside the 0.64 ohm
that the function row leaves. With resistance, hbm_peak reads 2.88 V at
worst (slow, -40 C, 1.32 V) and cdm_on_rc 157 ps (slow, -40 C, unpowered).

The first drawing tied the stripes to the row straps with Via3 across their
whole width, 700 cuts a crossing. Magic's resistance extraction then gave
the rails 28,800 resistors, against 6,100 for the former layout, and one
powered HBM run with resistance had not ended after 21 minutes, where it had
taken 40 s. A 4 um patch at each crossing brought the netlist back to
6,000 resistors and the runs to their former time, for about 5 mV at 1 A.
