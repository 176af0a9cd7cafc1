# Layout of the drawn clamp

## 1. Structure

layout/sevrail.py draws four cells from the cell netlists, every device a
kit PCell made through KLayout's Python module with the w, l, ng and b of
its line, and `make layout` writes build/gds/sevrail_slice.gds,
build/gds/sevrail_trigger.gds, build/gds/sevrail_sense.gds and
build/gds/sevrail.gds with their LEF abstracts under build/lef/. The script
counts the fingers and width it places of every device of the slice's
blocks (sevrail_driver, sevrail_clamp), of the trigger's (sevrail_detect,
sevrail_thyristor) and of the sense cell, and stops unless each is drawn
exactly once.

The floor plan was set before the devices were drawn. The table gives each
cell's outline and budget; the figures are sevrail_slice.area_um2,
sevrail_trigger.area_um2 and sevrail.area_um2 of
`signoff run signoff/sevrail_slice.toml --only drc,lvs,pex,lef`, the same
for signoff/sevrail_trigger.toml and signoff/sevrail_layout.toml.

| Cell | Outline (um) | Area (um2) | Budget (um2) |
|---|---|---|---|
| sevrail_slice | 77.16 x 63.92 | 4,932 | 5,000 |
| sevrail_trigger | 174.92 x 70.08 | 12,258 | 14,000 |
| sevrail (macro) | 174.92 x 198.52 | 34,725 | 35,000, each side at least 118.33 |

### 1.1 Slice

A p+ ring on VSS, 0.5 um wide, lies on the slice's outline, so that a
mirrored neighbour shares it. Inside it one n-well holds the clamp PMOS in
two rows of 18.75 um fingers at L = 0.5 um, 76 below and 84 above, and the
two rows share one gate bar between them. Every p+ point then lies within
the 20 um of LU.a from the well tie below the lower row or above the upper
one, so no tie is needed between the rows. Source strips reach the ties on
Metal1. The lower row's spare end holds XIHP and XMU in the same well.

The driver band lies under the well, inside the same p+ ring: C_G in two
halves of five fingers either side of the kick, whose 20 fingers of 10 um
fill the lower half of the band. XMD, XIHN, C_H and R_U (folded into six
segments, b = 5) sit above the kick. The band's gate bars face the well and
sit in the 0.62 um that NW.d1 keeps between n-well and N+ Activ. GATE runs
on a Metal3 track over the kick's drains and rises on a Metal4 and Metal5
spine, 4 um wide, at the middle of the slice to the rows' shared gate bar,
which is strapped on Metal2 and Metal3 along the rows.

C_G's fingers are 20 um high, so the outline ring alone leaves the upper
0.8 um of the band's middle, from about 20.5 to 56.7 um across, beyond the
20 um of LU.b. Two substrate ties on VSS inside the band cover it: a
column 0.6 um wide between the left half of C_G and R_U, joined on Metal1
to the last source strip of C_G, and a strip 0.6 um high under the Metal1
bar that carries the sources of XMD, XIHN and C_H. The kit's deck flags an
N+ area only when none of it lies within 20 um of a tie, so it passes the
band with or without them, and layout/lu_b.py (`make lu-b`) measures
every part instead (section 1.5).

TRIG and HOLD_N run on Metal3 tracks across the whole width of the slice,
so that abutted slices join them. The rails are vertical stripes on
Metal5 and TopMetal1 (Metal4 over the rows): VSS 10 um wide on each edge,
shared with a mirrored neighbour, and VDD 21.6 um wide either side of the
spine. The stripes reach the rows' Metal3 straps through 4 um Via3
patches, and the VSS stripes reach the ring through via stacks just inside
it, whose cuts keep 0.55 um off the outline so that a neighbour's cuts
never meet them.

| Pin | Layer | Place |
|---|---|---|
| VDD | TopMetal1 | left VDD stripe |
| VSS | TopMetal1 | left VSS stripe |
| TRIG | Metal3 | full-width track over the kick's gate bar |
| HOLD_N | Metal3 | full-width track over the lower well tie |

GATE is a text label, not a pin, on the gate strap at the upper row's last
finger, the finger farthest from the kick. The finger count of the clamp
(160 of 18.75 um) and of the kick (20 of 10 um) and the fold of R_U
(l = 5.65 um, b = 5, 39.99 um in the kit model's count) are set in
sevrail_clamp.spice and sevrail_driver.spice, so the simulated devices
match the drawn ones; total W, L and R_U's length are unchanged.

### 1.2 Trigger

The trigger keeps the shelves of the one-clamp drawing: a VDD shelf (C_D,
MT, the VDD-bodied buffers and C_HN), mirrored, over a capacitor band (C_W
and C_T in one row of fingers, with R_K, R_P and R_D turned beside them),
and a logic shelf below with the wells on W and A and the small NMOS.
Every terminal meets its track over the band, on Metal2 stubs and Metal4
risers. The resistors' stubs rise at the band's right end, beyond the
logic shelf's stubs. The band's body strips run up to its top ring
whatever the fingers' height, so a smaller C_T (the planted fault
timing_cap_quarter) is drawn with its strips and the resistors' VSS ends
still joined. The VDD shelf sets the trigger's width. A p+ ring on VSS
runs on the outline, and the rails cross the trigger in the same stripes
as two abutted slices. TM, TRIG and HOLD_N run across the whole width on
Metal3, and their pins sit at the left edge.

### 1.3 Macro

The macro references the slice cell four times and the trigger once. The
slices form two mirrored pairs, one above the trigger and one below it
(the lower pair mirrored in y), so that each slice's driver band faces the
trigger. Neighbours in a pair share their side ring and VSS stripe. A
slice ring and the trigger's ring stay 0.3 um apart, because their
contacts lie on different grids; one pSD implant covers each seam and the
stripes continue across it. TRIG and HOLD_N run on Metal4 from the
trigger's tracks to each slice's tracks at free columns that the script
finds within 10 um of their nominal place, with no router. TopMetal2
straps the rails over the whole macro (section 3), and the macro's pins are
given below.

| Pin | Layer | Place |
|---|---|---|
| VDD | TopMetal2 | bar 10 um high along the lower edge, with a finger over each of the four VDD stripes |
| VSS | TopMetal2 | bar 10 um high along the upper edge, with a finger over each of the three VSS stripes |
| TM | Metal3 | full-width track, labelled at the left edge |

The three cells pass the kit's DRC deck, which holds LU.a, LU.b and the
wide-line spacing rules, meet LU.b on every part of their N+ Activ
(section 1.5), and match their schematics in LVS and in the LEF
check (the commands in the table's introduction). The planted fault
tests/faults/clamp_finger_off_bus.patch stops the rows' gate bar one finger
short; LVS then fails on the macro with four floating gates
(`make layout` and `signoff run signoff/sevrail_layout.toml --only lvs` on a
patched copy).

### 1.4 Sense cell

The sense cell is drawn from cells/sevrail_sense.spice, whose devices the
script reads directly because the cell has no blocks. A p+ ring on VSS,
0.5 um wide, lies on the outline. The three hv PMOS, whose bodies are all on VDD, stand in one row
in a single n-well inside an n+ ring on VDD (XSIP, then XSPU, then XSC),
with their gate bars below the fingers as on the trigger's shelves. R_S
(XSR) and the inverter's NMOS (XSIN) lie in the substrate left of the well,
inside the outline ring, which is the substrate tie for LU.b. R_S is turned
over when its bends leave both ends at the bottom, so that an end faces the
tracks. Its VSS end and the source of XSIN reach the outline ring on
Metal1.

SD, SN and TRIG run on Metal3 tracks over the upper ends of the PMOS
fingers. Drain strips reach them on Metal2 stubs and gate bars on Metal4
risers. TRIG touches only the pull-up's p+ drains and metal, and its track
spans the whole width of the cell. The rails are vertical stripes on
Metal5 and TopMetal1 at the x of a slice's left stripes, VSS from 0 to
10 um and VDD from 13 um to 2 um short of the right edge. A sense cell
placed above or below a slice with their left edges aligned therefore
continues the slice's VSS edge stripe and its left VDD stripe. The VSS
stripe meets the outline ring through via stacks at the top and bottom
edges, and the VDD stripe meets the lower side of the n+ ring through a
4 um via stack.

A gate or drain tied to a rail, as the planted fault on the pull-up's gate
draws it, gets a Metal3 track of its own above the others, with a 2 um via
stack up to its stripe. No riser of another net reaches that high. The
stack's first place, in the middle of the VSS stripe, put its Via3 over
the gate riser of XSIN when that gate was tied to VSS, and DRC failed on
V3.a and V3.b. The script now puts the stack where no Metal4 riser runs.

Every position follows from the w, l, ng and b of the devices. The height
is set by the tallest PMOS finger or by R_S, whichever is taller, and the
width by the fingers in the row. The script stops if the cell grows too
narrow for a VDD stripe over the n+ ring. The table gives the pins for the
first-cut sizes.

| Pin | Layer | Place |
|---|---|---|
| VDD | TopMetal1 | VDD stripe, x from 13 to 30.11 um, full height |
| VSS | TopMetal1 | VSS stripe, x from 0 to 10 um, full height |
| TRIG | Metal3 | full-width track, y from 13.47 to 14.47 um, label at the left edge |

The cell has no configuration of its own yet. Its figures come from
`signoff run CONFIG --only drc,lvs,pex,lef -j 2` on a configuration of kind
analog written like signoff/sevrail_slice.toml, with the same three
corners, sevrail_sense alone with its layout, LEF, schematic
cells/sevrail_sense.spice and parasitics = "rc", and an area row on
sevrail_sense.area_um2 with a maximum of 1,500 um2. Both size sets in the
table below pass DRC with no violation, match in LVS (5 devices and
3 ports) and pass the LEF check. Magic's resistance extraction runs on the
cell in about a second, and the first cut carries 52.3 fF of wiring
capacitance.

| Sizes | Outline (um) | Area (um2) | Budget (um2) |
|---|---|---|---|
| first cut, XSC 20 um in 2 fingers, XSPU 30 um in 3, R_S b = 3 | 32.11 x 16.94 | 544 | 1,500 |
| XSC 30 um in 3 fingers, XSPU 40 um in 4, R_S b = 5 | 39.73 x 16.94 | 673 | 1,500 |

The same checks passed on scratch copies of the netlist with R_S straight,
with b = 2 and with b = 4 at l = 20 um (32.79 x 25.30 um), with R_S
straight at l = 30 um (30.07 x 34.16 um), with XSC in fingers of 20 um
(32.11 x 26.94 um), with two-finger inverter devices, and with XSC 40 um in
4 fingers, XSPU 60 um in 6 and R_S b = 7 (48.23 x 16.94 um), and with the
gate of XSPU on VDD, the gate of XSIN on VSS or the drain of XSIP on VSS.

### 1.5 Substrate ties (LU.b)

LU.b asks that every part of an N+ Activ area outside NWell lie within
20 um of a substrate tie. The kit's deck, which signoff runs, sizes the
ties by 20 um and flags only the N+ areas that do not touch the sized
ties, so an area with one corner near a tie passes however far its other
parts reach. layout/lu_b.py measures every part instead. It takes N+ Activ
outside NWell (Activ without pSD) and the contacted P+ Activ outside NWell
as the ties, grows the ties by a polygon of 128 sides inscribed in the
radius, so that no reach is overstated, and bisects the radius to 0.01 um
until the grown ties cover all N+. `make lu-b` runs it on the four drawn
cells, and `make test` runs it before the sign-off. The table gives the
figures of `make lu-b` on the cells as drawn.

| Cell | Farthest N+ from a tie (um) | Where |
|---|---|---|
| sevrail_slice | 14.85 | driver band |
| sevrail_trigger | 11.31 | capacitor band |
| sevrail_sense | 6.45 | inverter NMOS |
| sevrail (macro) | 14.85 | the slices' driver bands |

The script measures LU.b only. LU.a and the wide-line spacing rules are
judged by the kit's deck in signoff's DRC alone.

## 2. Gate lag to the farthest finger

Each slice's kick drives its own 160 fingers. The values below are the
kit's Magic extraction values at room temperature: 88 mohm/sq for Metal2 to
Metal5, 110 mohm/sq for Metal1, 9 ohm a cut for Via1 to Via4 and 15 ohm a
poly contact. The kit's values give gate poly no resistance. A slice's
clamp gate and wiring, about 5 pF (a quarter of the one-clamp figure), is
taken as spread evenly over both rows; C_G (4.4 pF) hangs on the GATE track
near the kick and counts only in the first segment. The estimate is made by
hand from the geometry that `make layout` draws.

| Segment | Geometry | R (ohm) | Elmore share (ps) |
|---|---|---|---|
| kick drains | 10 strips, Metal2 0.3 um over Metal1, about 3 um to the GATE track | 0.03 | 0.2 |
| GATE track | Metal3 2 um, up to 10 um each way from the spine | 0.11 | 0.6 |
| track to spine | 32 Via3 | 0.28 | 1.4 |
| spine | Metal4 and Metal5, 4 um wide, 37 um | 0.40 | 2.0 |
| spine into the gate strap | 24 Via3 | 0.38 | 1.9 |
| gate strap | Metal2 and Metal3, 1.3 um each, 37 um from the spine to the end | 1.25 | 1.6 |
| last finger | Via1 and poly contact | | 0.8 |
| in all | | | about 8.5 |

At 105 C the metal is about 1.28 times higher and the lag about 11 ps,
against a budget of 40 ps. The one-clamp drawing gave about 21 ps; the
slice's spine is shorter and its strap carries a quarter of the load.

## 3. Rails at 1 A

TopMetal2 straps both rails over the whole macro. Each of the seven rail
stripes (Metal5 and TopMetal1 over the full height) carries a TopMetal2
finger of its own rail, tied to it by TopVia2 along its whole length. The
four VDD fingers join a bar 10 um high along the macro's lower edge and the
three VSS fingers a bar along its upper edge. The two bars are the macro's
VDD and VSS pins, so a core-ring bus meets each rail along a whole edge. A
finger ends 3 um short of the other rail's bar, and where it faces a stripe
of the other rail 3 um away it is drawn 1 um inside its stripe, to keep the
wide-line space of TM2.bR. The straps lie over the array, so the outline
stays 174.92 x 198.52 um. The drawn TopMetal2 and TopVia2 follow the rules
of the kit's DRC deck given below.

| Rule | Value (um) |
|---|---|
| TM2.a, TopMetal2 width | 2.0 |
| TM2.b, TopMetal2 space | 2.0 |
| TM2.bR, space beside a line over 5 um wide along more than 50 um | 5.0 |
| TV2.a, TopVia2 size | 0.9 |
| TV2.b, TopVia2 space | 1.06 |
| TV2.c and TV2.d, enclosure by TopMetal1 and by TopMetal2 | 0.5 |

The fingers are 20.58 um wide on VDD, 9 and 17.5 um on VSS, and hold 5,264
TopVia2 cuts in all (940 on each VDD finger).

### 3.1 Values

The hand figures use the values of the extract section of the kit's Magic
technology file (ihp-sg13g2-extract.tech, style ngspice, typical variant).
These are the values that the extraction of the rc netlist writes at every
corner, so they carry no temperature or corner factor.

| Layer | Sheet (mohm/sq) | Cut | Per cut (ohm) |
|---|---|---|---|
| Metal1 | 110 | contact | 17 |
| Metal2 to Metal5 | 88 | Via1 to Via4 | 9 |
| TopMetal1 | 18 | TopVia1 | 2.2 |
| TopMetal2 | 11 | TopVia2 | 1.1 |

Each figure below is the drop seen by the mean finger of the clamp, with
1 A shared evenly by the 640 fingers unless a split is stated. A slice's
fingers reach its Metal3 row straps through their source or drain strips
(Metal1 and Metal2 0.3 um wide, a Via2 column of 18 cuts over the strap),
and the straps reach the stripes through a 4 um Via3 patch of 144 cuts at
each crossing, with Via4 and TopVia1 above it (about 0.13 ohm a crossing).
The VDD straps cross both VDD stripes of their slice. The upper row's VSS
strap crosses both VSS stripes, but the lower row's stops short of the
outer one, so it is fed from the shared stripe alone (0.63 ohm over 64 um).

### 3.2 Before the straps

The VDD and VSS pins were two labels on TopMetal1 at the seam below the
trigger, on the VDD stripe at x = 100.21 um and the shared VSS stripe at
x = 77.71 um. The stripes of a rail were joined only inside the slices, by
the row straps, and in the trigger. The left pair's VDD stripes reached the
pin's stripe only through the trigger's VDD track (Metal3 1 um wide, with
8 Via3 and 8 Via4 where it meets a stripe) and the VDD shelf's ring
(Metal1 0.7 um wide, with 4 um via stacks), about 4.5 ohm by hand from
the left pair to the right pair. The right pair's second VDD stripe had
no path to the pin but its own row straps.

The left pair therefore could not carry its share. With the clamp's own
slope (0.89 ohm from 1 to 2.5 A on the TLP curve, datasheet section 5.3,
and 2.65 V at 1 A from the capacitance-only function row), the hand split
puts about 0.25 A through the left pair and 0.75 A through the right
pair. The 0.56 V that the wiring costs at slow, 105 C, 1.32 V is then
shared as given below.

| Part | Drop at 1 A (mV) |
|---|---|
| right pair's fingers at 1.5 times their share, clamp slope | 450 |
| VDD, strips, straps fed from one stripe, two crossings a slice | 45 |
| VDD, pin stripe from the rows to the seam (Metal5 and TopMetal1) | 20 |
| VSS, strips, straps and crossings | 45 |
| VSS, stripes from the rows to the seam | 22 |
| seams, 0.3 um of stripe | under 1 |
| in all, by hand | about 580 |

The rail lines follow a right-pair slice at its 0.375 A. The rails take
about 0.13 V, and most of the loss is the idle half of the clamp.

### 3.3 With the TopMetal2 straps

Every stripe now reaches its rail's bar over the TopMetal2 finger above
it, so each pair carries its own share and every VDD stripe serves its
slice's straps. A rail's four (VDD) or three (VSS) stripes with their
fingers have 0.075 mohm/um (VDD) and 0.17 mohm/um (VSS) along the height.
The table gives the drop of each part with 0.25 A a slice.

| Part | VDD (mV) | VSS (mV) |
|---|---|---|
| finger strips, contacts, Via1 and Via2 | 3 | 3 |
| row straps, Metal3 | 2 | 15 |
| crossings, strap to stripe | 8 | 12 |
| stripes and fingers, rows to the bar | 4 | 15 |
| TopVia2 | 1 | 1 |
| bar, from the fingers to the pin label at its middle | 17 | 4 |
| in all, by hand | 35 | 50 |

The two rails take about 85 mV at 1 A. The VSS rail's largest part is the
lower row's strap, fed from one end only (section 3.1), which lies in the
slice cell and is left as drawn. The bar's share is that of a source at
the label's point. A bus that meets the bar along the whole edge would
take most of it away (section 3.4).

### 3.4 Pins in the rc netlist

The extraction keeps one label for each connected piece of a port. A pin
drawn in several places on one piece of metal gets its port node at one
of its labels, and the other labels are dropped. The bench's source then
connects at that point, so extra labels along the bar neither help nor
show a bus along the edge. This was checked on a build with three labels
along each bar: the flattened layout that Magic extracted held one VDD
and one VSS label, at the middle of each bar, and the netlist was the
same. Each bar therefore carries one label, at its middle. The figures
below include the bar's own drop from the outer fingers to that point,
which is more than a bus that meets the bar along the edge would see.

### 3.5 Extracted figures

The figures below are from `signoff run signoff/sevrail_layout.toml -j 3`
on the layout extracted with wiring resistance (*rc*), before the straps
(commit e7278b6) and with them (commit 1329edd). Each is the worst of its
row at the corner named, which was at 105 C and 1.32 V in every case.

| Row | Corner | Before | With straps | Target |
|---|---|---|---|---|
| function_rc | slow | 3.21 V | 2.71 V | at most 2.95 V |
| function_rc | tt | 3.01 V | 2.54 V | at most 2.95 V |
| function_rc | fast | 2.85 V | 2.40 V | at most 2.95 V |
| hbm_peak | slow | 3.06 V | 2.86 V | at most 2.9 V |
| hbm_peak | tt | 2.96 V | 2.76 V | at most 2.9 V |
| hbm_peak | fast | 2.96 V | 2.65 V | at most 2.9 V |

Both targets are met at every corner. With the capacitance-only figure of
2.65 V (section 4), the wiring now takes 0.06 V at 1 A, against about
0.085 V by hand, which assumes an even split and the whole bar drop.
cdm_on_rc reads 150 ps unpowered at slow, -40 C (145 ps before), against
500 ps. DRC, LVS, the LEF check and the planted layout fault pass in both
runs, the area stays 34,725 um2, and the slice and trigger cells are
unchanged. The straps add about 900 resistors to the rc netlist (14,910
against 14,020). One cdm run of each netlist, started together on the same
machine, took 105 s with the straps and 82 s without.

## 4. What the extracted runs show

The figures in this section come from the one-clamp drawing and are kept
for the lesson they carry. That drawing's first version tied the stripes to
the row straps with Via3 across their whole width, 700 cuts a crossing.
Magic's resistance extraction then gave the rails 28,800 resistors, against
6,100 for the former layout, and one powered HBM run with resistance had
not ended after 21 minutes, where it had taken 40 s. A 4 um patch at each
crossing brought the netlist back to 6,000 resistors and the runs to their
former time, for about 5 mV at 1 A. The slice keeps 4 um Via3 patches at
each crossing of a stripe and a strap; the resistance extraction of the
macro takes 164 s (pex of
`signoff run signoff/sevrail_layout.toml --only drc,lvs,pex,lef`).

On the one-clamp drawing the rails and gate wiring cost 0.13 V at 1 A
(function 2.65 V capacitance only, function_rc 2.77 V with resistance, both
at slow, 105 C, 1.32 V), hbm_peak read 2.88 V at worst with resistance and
cdm_on_rc 157 ps.

On the macro (`signoff run signoff/sevrail_layout.toml` in `.ci/run` of
commit 53096db, *rc*) the rails cost more. function_rc reads 3.21 V at
slow, 105 C, 1.32 V, against 2.65 V
on the separately extracted trigger and slices with capacitance only
(function, `signoff run signoff/sevrail.toml`), so the macro's rails and
gate wiring take 0.56 V at 1 A where the one-clamp drawing took 0.13 V.
hbm_peak reads 3.06 V at the same point (2.88 V on the one-clamp drawing)
and cdm_on_rc 143 ps unpowered. The pins were then two labels on
TopMetal1 at the seam below the trigger, and the left pair of slices
reached the VDD pin only through the trigger's own VDD wiring. Section 3
gives the split of that drop by hand and the TopMetal2 straps that
followed it, with the rows' figures before and after.
