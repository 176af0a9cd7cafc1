# Network of slices on one trigger

## 1. Network bench

The network bench (benches/network.inc) places the trigger beside slice 1
at the first supply pad pair and three more slices along the core ring, one
beside each further pad pair, with slice 4 the far slice. The elements
between neighbouring slices are listed below. The trigger abuts slice 1, so
TRIG and HOLD_N reach the far slice through three bus segments. A sense
cell is placed beside slices 2, 3 and 4. The figures of sections 2 to 5
were run before the sense cells were placed, and the design note on the
sense cell gives the rows with them.

| Element | Value at 27 C | Model |
|---|---|---|
| VDD ring, each segment | rseg = 0.25 ohm | resistor |
| VSS ring, each segment | rseg = 0.25 ohm | resistor |
| TRIG bus, each segment | 44 ohm, 0.106 pF | four pi sections |
| HOLD_N bus, each segment | 44 ohm, 0.106 pF | four pi sections |

A bus segment is 1 mm of 2 um Metal2 over field, with the kit's 88 mohm/sq
and its nominal Metal2 area and fringe capacitance to substrate (IHP SG13G2
Magic technology, extract section). Each half of a segment's capacitance
goes to the VSS of its own end. Every ring and bus resistance takes metal's
temperature coefficient, 3.59e-3 /K from 27 C, which gives 1.28 times at
105 C and 0.76 times at -40 C. The metal values do not follow the corners'
wcs and bcs settings.

The 1.5 kV HBM (benches/network_zap.inc) and the CDM step enter at the far
slice between its VDD and VSS pads, and the discharge returns through the
far VSS pad. The supply (vdd behind rsup, sourcing only, as in the compact
clamp's benches) enters at the trigger's pad pair, and TM is held low
through 50 ohm at the trigger's VSS. The far slice's supply current is
sensed at its VDD pin. The ring segment between slices 2 and 3 is split at
its middle, where a supply pad without a slice can be placed.

Because the far zap returns through the far VSS pad, the far VSS is the
lowest point of the VSS ring during the stress, and the nearer slices' VSS
lies above it by their current times the ring. The far kick's TRIG, read
against the far slice's own VSS, therefore does not lose the drop of three
segments. The table compares it with TRIG at the trigger, read against the
trigger's VSS, over the 18 conditions of network_hbm_peak (the *rc* runs
of section 2 and the schematic records of section 4.1).

| Netlist | TRIG at the far kick | TRIG at the trigger | Far less trigger |
|---|---|---|---|
| *rc* | 1.144 to 1.598 V | 1.166 to 1.427 V | -0.044 to +0.187 V |
| schematic | 1.080 to 1.555 V | 1.060 to 1.286 V | +0.018 to +0.270 V |

On both netlists the far kick sees the least TRIG powered at -40 C on the
fast corner, and the most unpowered at 105 C on the slow corner.

## 2. Rows

The rows of signoff/sevrail_network.toml read the far slice's own gate
against its own rails, and the zapped pad as V(VDD_far) - V(VSS_far). The
figures below come from `signoff sim signoff/sevrail_network.toml
network_kick network_hold network_cdm network_hbm --samples 0 -j 3`, once
on the trigger and slices extracted with wiring resistance (*rc*) and once
with `--schematic` on their schematic. The layout was the working tree's
at commit 54afeb0, with uncommitted changes in layout/ and cells/, and
both cells passed LVS.

| Row | Bench | Conditions | Runs | Worst, *rc* | Worst, schematic |
|---|---|---|---|---|---|
| network_hbm_peak | network_hold | every corner, 0, 1.08, 1.32 V, -40, 105 C | 18 | 3.098 V, slow, 1.32 V, 105 C | 2.957 V, slow, 1.32 V, 105 C |
| network_kick_gate | network_kick | every corner, 0, 1.32 V, -40, 105 C | 12 | 0.474 V, fast, 1.32 V, -40 C | 0.372 V, fast, 1.32 V, 105 C |
| network_hold_margin | network_hold | as network_hbm_peak, same runs | 0 | 0.151 V, fast, 0 V, -40 C | 0.150 V, fast, 0 V, -40 C |
| network_cdm_on | network_cdm | slow, 0, 1.08, 1.32 V | 3 | 146 ps, slow, 0 V | 106 ps, slow, 0 V |
| network_release_stiff | network_hbm | every corner at its own supply and temperature, 0.1 ohm, 16 us | 3 | 3.14 us, slow | 2.49 us, slow |

The limits are 3.3 V, 0.6 V, 0 V (a minimum), 500 ps and 5 us. Every row
is met on both netlists. The rows take 36 runs, and the two planted faults
30 more. The 36 extracted runs took 9 minutes 19 s of wall time on three
cores, extraction included, while other jobs shared the machine. On the
schematic they took 24 s.

### 2.1 Kick time and bound

The kick row reads the far gate against the far VSS 5 ns after the HBM
step. The time and the bound were chosen from the far gate's waveforms at
every corner, with vdd at 0, 1.08 and 1.32 V and temperature at -40 and
105 C, once with the bench as it is and once with the far slice's TRIG
input tied to its own VSS (the first planted fault), where the gate is
left to C_G and the hold path. These waveforms came from a copy of
network_kick.sp that wrote the far gate to a file, run with `signoff sim
... --schematic` on the schematic. The table gives the highest kicked gate
and the lowest gate left to C_G at each time.

| Time after the step | Kicked, highest | Left to C_G, lowest |
|---|---|---|
| 3 ns | 0.877 V (fast, 1.32 V, 105 C) | 0.971 V (fast, 0 V, -40 C) |
| 4 ns | 0.643 V (fast, 1.32 V, -40 C) | 1.006 V (fast, 0 V, -40 C) |
| 5 ns | 0.373 V (fast, 1.32 V, 105 C) | 0.979 V (fast, 0 V, -40 C) |
| 6 ns | 0.172 V (fast, 1.32 V, -40 C) | 0.906 V (fast, 0 V, -40 C) |

On the extracted cells the kicked gate reads at most 0.474 V at 5 ns (fast,
1.32 V, -40 C), and with the far TRIG input grounded at least 0.985 V
(section 3), so the bound of 0.6 V separates the two on both netlists.

Before 5 ns the powered kicked gate has not come down far enough to be told
from an unkicked one with margin. After 5 ns the hold path pulls the
unkicked gate down too (at tt it reaches the far VSS by about 20 ns). At
5 ns a bound of 0.6 V leaves 0.23 V to the kicked gate and 0.38 V to a gate
left to C_G. Unpowered, the unkicked gate stands at 0.98 to 1.37 V at 5 ns,
0.45 to 0.49 of the pad, more than the third of the rail assumed when the
row was planned. The powered gate starts at VDD, so the kick has the larger
swing to pull there, which is why the row runs at 0 and 1.32 V.

### 2.2 Window of the peak row

The network_hold bench stops 700 ns into the stress, and the peak row reads
the zapped pad over that window. The whole 10 us run of network_hbm
(`signoff sim signoff/sevrail_network.toml network_hbm --samples 0
--schematic --at vdd=0,1.08,1.32 --at temp=-40,105 --at rsup=10 --at
trun=10e-6 -j 3`) reads the same peak within 1 mV at all 18 conditions.
Powered at -40 C, and at 1.32 V, 105 C at tt and fast, the pad peaks 1.1
to 1.3 ns after the step. Elsewhere it peaks 16 to 18 ns after it.

## 3. Planted faults

Each fault is a patch to benches/network.inc, so it changes the far slice
alone. Each was applied to a copy of the project and its row's bench run
at every corner with `signoff sim signoff/sevrail_network.toml BENCH
--samples 0 -j 3`, on the extracted cells (*rc*, the layout of section 2)
and with `--schematic`. The table gives each row's result.

| Fault | Row | Netlist | Result | Worst | Nearest the limit |
|---|---|---|---|---|---|
| network_trig_far_grounded.patch | network_kick_gate | *rc* | missed, 12 of 12 outside | 2.026 V, slow, 1.32 V, 105 C | 0.985 V |
| network_trig_far_grounded.patch | network_kick_gate | schematic | missed, 12 of 12 outside | 2.056 V, slow, 1.32 V, 105 C | 0.981 V |
| network_hold_far_high.patch | network_hold_margin | *rc* | missed, 18 of 18 outside | -0.478 V, fast, 0 V, -40 C | -0.194 V |
| network_hold_far_high.patch | network_hold_margin | schematic | missed, 17 of 18 outside | -0.380 V, fast, 1.32 V, -40 C | 0.018 V |

On the schematic with the far TRIG input grounded, the zapped pad reads
3.315 V at slow, 1.32 V, 105 C (network_hold on the patched copy), 0.36 V
above the bench as it is, so the peak row alone would catch that fault by
only 15 mV. With the far HOLD_N input high, the zapped pad moves by 2 mV on
the schematic and by less than 1 mV on the extracted cells, and only the
far gate's own margin shows the fault.

## 4. Records

`make network` runs the records below at every corner, outside CI, and
writes them to build/network/. The records were first run on the trigger
before C_HN and without sense cells, with the trigger and slices extracted
with wiring resistance (*rc*). They were run again on the trigger with
C_HN and with a sense cell beside every slice that does not abut the
trigger, at commit 76adb84, once with the cells extracted with wiring
resistance (`make -o layout network NETWORK=build/network_rc
NETWORK_RUN="--corner tt,slow,fast --samples 0 -j 6"`, *rc*) and once on
the schematic (`make -o layout network NETWORK_FLAGS=--schematic`), with
the supply behind 10 ohm and 16 us runs unless stated. The tables give
the new figures and the earlier ones, marked as such.

### 4.1 Four slices, far HBM

The far HBM on the four-slice network (network_hbm) gives the figures
below, each the worst over the three corners, vdd at 0, 1.08 and 1.32 V
and temperature at -40 and 105 C.

| Figure | Now, *rc* | Where | Now, schematic | Earlier, *rc* |
|---|---|---|---|---|
| Zapped pad peak | 3.005 V | slow, 0 V, 105 C | 2.947 V | 3.095 V |
| Far gate 5 ns into the stress | 0.043 V | slow, 1.32 V, 105 C | 0.018 V | 0.480 V |
| TRIG at the far kick, against the far VSS, lowest | 2.212 V | fast, 1.32 V, -40 C | 2.156 V | 1.141 V |
| TRIG at the trigger, against its VSS, lowest | 1.931 V | fast, 1.32 V, -40 C | 1.877 V | 1.164 V |
| TRIG lag to the far kick, at 0.5 V | 88 ps | fast, 1.08 V, 105 C | 94 ps | 89 ps |
| Far gate margin less Vtp at 600 ns | 0.151 V | fast, 0 V, -40 C | 0.150 V | 0.150 V |
| Hold | 891 ns | fast, 0 V, -40 C | 891 ns | 891 ns |
| Release | 3.09 us | slow, 1.32 V, -40 C | 2.55 us | 3.62 us |
| TRIG after the reset | 0.093 V | fast, 1.32 V, -40 C | 0.084 V | not printed |

The far sense cell lifts TRIG at the far kick from the start of the far
zap, so the far kick sees nearly the whole far rail and the far gate is
down within 5 ns. The far gate falls once in every run. The earlier
double falls came from the power-up path of section 5, which C_HN mends.

### 4.2 Eight slices on one trigger

The network_eight bench places eight slices along the ring, the far slice
seven segments from the trigger, with a sense cell beside every slice from
the second on, and the same segments, stress and supply. Each figure is
the worst over the same 18 conditions.

| Figure | Four slices, *rc* | Eight slices, *rc* | Eight, where | Eight, schematic | Eight, earlier, *rc* |
|---|---|---|---|---|---|
| Zapped pad peak | 3.005 V | 3.081 V | slow, 1.32 V, 105 C | 2.973 V | 3.295 V |
| Far gate 5 ns into the stress | 0.043 V | 0.036 V | fast, 0 V, 105 C | 0.017 V | 0.770 V |
| TRIG at the far kick, against the far VSS, lowest | 2.212 V | 1.941 V | fast, 1.32 V, -40 C | 1.908 V | 1.036 V |
| TRIG at the trigger, against its VSS, lowest | 1.931 V | 1.299 V | fast, 0 V, 105 C | 1.274 V | |
| TRIG lag to the far kick, at 0.5 V | 88 ps | 299 ps | fast, 1.32 V, 105 C | 350 ps | 333 ps |
| Far gate margin less Vtp at 600 ns | 0.151 V | 0.095 V | fast, 0 V, -40 C | 0.095 V | 0.095 V |
| Hold | 891 ns | 653 ns | fast, 0 V, 105 C | 600 ns | 645 ns |
| Release | 3.09 us | 2.93 us | slow, 1.32 V, -40 C | 2.43 us | 4.14 us |
| TRIG after the reset | 0.093 V | 0.104 V | fast, 1.32 V, -40 C | 0.094 V | not printed |

With sense cells the far kick no longer waits for TRIG from the trigger,
so eight slices meet the kick and peak figures that they missed before.
What the trigger's own capacitors set does not improve: TRIG at the
trigger stands about a third lower than with four slices, because eight
slices' kicks and bus load C_D, the unpowered hold falls to 653 ns at
fast, 105 C (600 ns on the schematic, at the hold row's floor), TRIG after
the reset reaches 0.104 V, over the 0.1 V that the compact clamp's
release rows allow, and the far gate falls twice at fast, 105 C, 1.32 V.
One trigger therefore stays rated for the four slices it is sized for.

### 4.3 Supply pad between slices

The network_midsupply bench moves the supply pad pair to the middle of the
ring segment between slices 2 and 3, with no slice of its own, and keeps
the trigger at the end of the line. Every figure agrees with section 4.1
within 3 mV and 0.011 us on *rc*: the zapped pad reads 3.005 V, the far
gate margin at 600 ns 0.151 V and the release 3.10 us at worst. Behind
10 ohm the supply carries little of the discharge, so its place along the
ring does not matter to the far zap.

### 4.4 Test mode through the network

The network_testmode bench drives TM at the trigger for 2 us at the supply
level through 50 ohm, with the supply at the trigger's end, at 1.08 and
1.32 V, -40 and 105 C, behind 10 and 0.1 ohm. The table gives the least
and the greatest figures over the 24 runs on *rc*.

| Figure | Least | Greatest |
|---|---|---|
| Sink current before TM falls | 15.90 mA (slow, 1.08 V, -40 C, 10 ohm) | 185.2 mA (fast, 1.32 V, -40 C, 0.1 ohm) |
| Far slice's share of it | 3.80 mA | 40.5 mA |
| Far gate margin over Vtp before TM falls | 0.138 V (slow, 1.08 V, -40 C, 10 ohm) | 0.658 V (fast, 1.32 V, 105 C, 0.1 ohm) |
| Release, supply current below 10 uA | 1.26 us (fast, 1.08 V, 105 C, 10 ohm) | 2.16 us (slow, 1.32 V, -40 C, 0.1 ohm) |
| Release, far slice's current below 10 uA | 0.94 us (fast, 1.08 V, -40 C, 10 ohm) | 1.83 us (slow, 1.32 V, 105 C, 0.1 ohm) |

The figures agree with the earlier *rc* record within 0.01 us and 0.1 mA,
and the schematic gives 15.96 to 190.8 mA and releases of at most 1.93 us.
The far gate falls once in every run. The sense cells take no part in
test mode (design note on the sense cell, section 5.2).

### 4.5 Largest ring segment

benches/network_rseg.py bisects rseg (at 27 C, so 1.28 times that at
105 C) against network_hbm_peak, three new points to a call of `signoff
sim signoff/sevrail_network.toml network_hold`, until the largest passing
and the smallest failing value lie within 0.02 ohm.

The table gives the earlier bisection, on the cells extracted with
wiring resistance before C_HN and the sense cells, and the bisection with
them on the schematic (`make -o layout network NETWORK_FLAGS=--schematic`).

| Corner | Temperature | Supply | Earlier, largest met, *rc* | Earlier, smallest failed, *rc* | Earlier, largest met, schematic | Now, largest met, schematic | Now, smallest failed, schematic |
|---|---|---|---|---|---|---|---|
| slow | -40 C | 1.32 V | 0.970 ohm (3.298 V) | 0.985 ohm (3.305 V) | 1.672 ohm | 1.688 ohm (3.298 V) | 1.703 ohm (3.303 V) |
| slow | 105 C | 1.32 V | 0.377 ohm (3.297 V) | 0.391 ohm (3.318 V) | 0.540 ohm | 0.555 ohm (3.295 V) | 0.570 ohm (3.309 V) |
| tt | 27 C | 1.2 V | 0.911 ohm (3.296 V) | 0.926 ohm (3.303 V) | 1.469 ohm | 1.484 ohm (3.295 V) | 1.500 ohm (3.301 V) |

The binding condition is slow, 105 C, 1.32 V, where the ring may have at
most 0.377 ohm a segment at 27 C on the extracted cells (0.48 ohm at
105 C), 1.5 times the 0.25 ohm of the bench. There the peak climbs
steeply, from 2.962 V at 0.05 ohm to 3.159 V at 0.2875 ohm and 3.485 V at
0.525 ohm (earlier, *rc*). At -40 C the powered pad peaks about 1 ns after
the step, before much current flows (network_hbm, section 4.1), and the
peak rises only 0.37 V from 0.05 to 0.97 ohm. The extracted limits lay
0.16 to 0.70 ohm below the schematic's. With the sense cells the
schematic limits rose by 0.015 to 0.016 ohm, within one step of the
bisection. The script writes every run to build/network/rseg/runs.csv and
the table to build/network/rseg/table.txt.

## 5. Power-up ramp

The row network_ramp_quiet applies the specification's ramp_quiet to the
network. The network_ramp bench ramps the supply from 0 to vdd at the
trigger's end behind 10 ohm, with TM held low through 50 ohm, and reads
the peak supply current at 1e5 and 1e6 V/s, vdd at 1.08 and 1.32 V,
-40 and 105 C and every corner, against at most 1 mA. The trigger first
built for the network missed it at 12 of 24 points, every 1e6 V/s point
(`signoff sim signoff/sevrail_network.toml network_ramp --samples 0
-j 4`, *rc*). The table gives that trigger's peak at each corner and
temperature.

| Corner | 1e6 V/s, -40 C | 1e6 V/s, 105 C | 1e5 V/s, highest |
|---|---|---|---|
| tt | 14.08 mA | 4.29 mA | 0.048 mA |
| slow | 15.24 mA (1.08 V), 15.50 mA (1.32 V) | 4.98 mA | 0.021 mA |
| fast | 11.96 mA | 3.87 mA | 0.088 mA |

Apart from slow, -40 C, the peak was the same at 1.08 and 1.32 V, as
expected where the clamp conducts before either ramp ends (at 0.95 to
1.0 V of rail at slow, -40 C, section 5.1). The capacitor C_HN of section
5.3 mends it.

### 5.1 Cause

The cause was found on the trigger before C_HN, at slow, -40 C, 1.32 V,
1e6 V/s, on scratch copies of the bench that saved the trigger's nodes (*rc*, not kept). At power-up the
anode A stays empty until the rail passes about 0.5 V, so K stays low
(0.02 to 0.09 V up to 0.6 V of rail), and the thyristor's buffer reads the
pair as set. The buffer's node KB rides at 0.2 to 0.4 V, neither output
transistor drives HOLD_N, and HOLD_N is left to capacitive division. In
the compact macro the slices' hold inverters couple it up with the rail.
In the network the HOLD_N bus segments (3 x 0.106 pF to VSS) hold it at
0.01 to 0.09 V until the rail reaches about 1.0 V, when K has caught up
(0.78 V), KB falls and HOLD_N rises. Meanwhile each slice's XIHP drives H
high, MD pulls the gate down (the far gate stands at 0.04 V at 1.1 us),
and the clamp sinks 15 mA at a rail of 0.95 to 1.0 V.

Isolation runs at the same point changed the buses of the bench alone,
keeping each segment's 44 ohm. The table gives the peak supply current.

| HOLD_N segments | TRIG segments | Peak |
|---|---|---|
| 44 ohm and 0.106 pF | 44 ohm, no capacitance | 15.49 mA |
| 44 ohm, no capacitance | 44 ohm and 0.106 pF | 0.044 mA |
| 44 ohm, no capacitance | 44 ohm, no capacitance | 0.044 mA |

The HOLD_N bus's capacitance alone fires the clamp. Without it the same
ramp meets the limit. The compact macro with its drawn wiring (the ramp
bench on the flat macro of signoff/sevrail_layout.toml, *rc*, 1e6 V/s,
1.32 V, -40 and 105 C, every corner) reads at most 0.106 mA (fast, 105 C).
The network_ramp bench on the schematic (slow, tt and fast, 1.32 V, -40
and 105 C, 1e6 V/s) reads at most 0.31 mA (fast, 105 C).

### 5.2 Attempts

Three changes to the trigger were tried, each on a scratch copy with the
layout redrawn and extracted (*rc*). None was adopted. The table gives the
peak at slow, -40 C, 1.32 V, 1e6 V/s.

| Change | Peak | Points run | Missed |
|---|---|---|---|
| HOLD_N output PMOS XB2P widened from 4 um to 16 um | 11.0 mA | 1e6 V/s, 1.32 V, -40 and 105 C, every corner | 6 of 6 |
| XB2P widened to 32 um | 9.4 mA | as above | 6 of 6 |
| Buffer input taken from GBV (the VDD-domain reading of G1, which reads reset at power-up) in place of K | 27.5 mA | every point of the row | 24 of 24, the 1e5 V/s points included |

A fourth change was adopted (section 5.3).

### 5.3 Start-up capacitor on HOLD_N

A capacitor from HOLD_N to VDD in the trigger, larger than the bus's
capacitance to VSS, couples HOLD_N up with the rail while the buffer
drives neither way. It was first run as an ideal capacitor between HOLD_N
and VDD at the trigger in a scratch copy of the network_ramp bench, on
the cells without it (*rc*, slow, -40 C, 1.32 V, 1e6 V/s): 0.5, 1, 2 and
4 pF each give 0.043 to 0.044 mA. An hv PMOS with its gate on HOLD_N and
its source, drain and n-well on VDD was then run in the same copy at 1.32
V, 1e6 V/s, -40 and 105 C. The table gives the highest peak of each size.

| C_HN | Corners | Highest peak |
|---|---|---|
| 5 um by 5 um, two fingers | slow, fast | 0.69 mA (fast, 105 C) |
| 20 um by 5 um, two fingers | slow, fast | 0.16 mA (fast, 105 C) |
| 20 um by 2 um, one finger | tt, slow, fast | 0.26 mA (fast, 105 C) |
| 20 um by 3 um, one finger | tt, slow, fast | 0.20 mA (fast, 105 C) |

The trigger's width is set by its VDD shelf, and the compact macro had
5.6 um of width left under 35,000 um2, so C_HN is one finger of 20 um by
2 um beside XB2P (XCHN in the thyristor). The trigger grows to 174.92 um by
70.08 um (12,258 um2) and the macro to 174.92 um by 198.52 um (34,725 um2).
With C_HN drawn, the Metal4 feed of HOLD_N to one upper slice found no
free column within 6 um of its nominal place, where the trigger's TRIG
riser, its shifted VDD via stack and the feeds already placed lay, so the
script now searches up to 10 um either side.

With C_HN drawn, `signoff run signoff/sevrail_network.toml` (*rc*) meets
network_ramp_quiet at every point, at most 0.277 mA at fast, 105 C,
1.08 V, 1e6 V/s (24 values from 0.0074 to 0.277 mA). The other rows of
the run read network_hbm_peak 3.097 V (slow, 105 C, 1.32 V),
network_kick_gate 0.480 V (fast, -40 C, 1.32 V), network_hold_margin
0.150 V (fast, -40 C, unpowered), network_cdm_on 148 ps (slow, unpowered)
and network_release_stiff 3.14 us (slow), and both planted faults are
caught. The records of section 4 were run before C_HN and were not rerun.

## 6. Trigger's pad decoupled

On a powered chip the trigger's own pad pair usually carries the board's
decoupling, which sinks as well as sources. The network_decap bench
(benches/network_decap.sp with benches/network_decoupled.inc) holds the
trigger's pad pair at vdd behind rsup through a plain source and resistor,
so that the supply takes its share of a far discharge, and applies the far
1.5 kV HBM of section 1. It prints the far pad's peak, the far gate's
margin at 600 ns less V_tp, TRIG at the trigger and at the far kick, the
thyristor's G1 and its hold from the stress's start. The row runs stop
700 ns into the stress, so a hold still running there reads 700 ns.

### 6.1 Without sense cells

The bench was first run on the network of section 1, before the sense
cells were placed, at the two conditions below (`signoff sim
signoff/sevrail_network.toml network_decap --corner slow --samples 0 --at
vdd=... --at temp=... --at rsup=... --at trun=8e-6`, *rc*).

| Condition | TRIG at the trigger | G1 | Far gate margin at 600 ns | Less V_tp | Far pad |
|---|---|---|---|---|---|
| slow, -40 C, 1.08 V, 0.3 ohm | 0.184 V | 0.124 V | -0.080 V | -0.854 V | 2.397 V |
| slow, 105 C, 1.32 V, 1 ohm | 0.453 V | 0.252 V | 0.529 V | -0.083 V | 3.121 V |

The thyristor never set. The trigger's rail rose to only 1.35 and 1.93 V,
and TRIG stayed far under the set level. The far slices turned on from
their own kicks and let go before 600 ns, and the far gate's margin less
V_tp fell below zero at both conditions. The pad stayed under 3.3 V because
the supply sank part of the discharge.

### 6.2 With sense cells

A sense cell beside slices 2, 3 and 4 lifts TRIG from its own rail (design
note on the sense cell). The rows network_decap_hold_margin (at least 0 V)
and network_decap_peak (at most 3.3 V) run the bench at every corner, 1.08
and 1.32 V, -40 and 105 C, behind 0.1 and 1 ohm, 24 runs. The table gives
the worst of each figure (`signoff run signoff/sevrail_network.toml` in
`.ci/run` of commit 76adb84, the trigger, slices and sense cells extracted
with wiring resistance).

| Figure | Worst | Where |
|---|---|---|
| Far gate margin less V_tp at 600 ns | 0.276 V | slow, -40 C, 1.08 V, 1 ohm |
| Far pad peak | 2.705 V | slow, 105 C, 1.32 V, 1 ohm |
| TRIG at the trigger, lowest peak | 1.315 V | fast, -40 C, 1.08 V, 0.1 ohm |
| G1, lowest peak | 1.096 V | fast, 105 C, 1.08 V, 0.1 ohm |

The thyristor sets in every run, so every slice is held, and the far pad
reads 0.42 V lower than without sense cells at slow, 105 C, 1.32 V behind
1 ohm. The stiffer supply lifts TRIG less, because the trigger's own
detector then sees almost no edge, and it leaves the anode nearer the
supply, so it gives the shorter hold (section 6.3). The lowest margin still
comes behind 1 ohm, at slow, -40 C, where V_tp is largest.

The same run reads every other network row met with the sense cells in
place: network_hbm_peak 3.005 V (slow, 105 C, unpowered), network_kick_gate
0.043 V (slow, 105 C, 1.32 V), network_hold_margin 0.151 V (fast, -40 C,
unpowered), network_cdm_on 149 ps (slow, unpowered), network_release_stiff
2.75 us (slow) and network_ramp_quiet 0.278 mA (fast, 105 C, 1.08 V,
1e6 V/s). The far sense cell drives TRIG at the far kick from the start of
the far zap, so the kicked far gate reads 0.043 V at 5 ns against 0.480 V
without sense cells. Both planted bench faults are still caught: with the
far TRIG input on its VSS, network_kick_gate reads 1.049 to 1.944 V, and
with the far HOLD_N input on its VDD, network_hold_margin reads -0.442 to
-0.168 V.

The sense cell's inverter was strengthened after the first run of these
rows, because at ss devices with bcs passives the far zap behind 0.1 ohm
did not set the thyristor (design note on the sense cell, section 6.2).
The figures above are from the cell as it now stands.

### 6.3 Hold from an anode near the supply

With the trigger's pad decoupled the trigger's rail barely moves, so the
anode starts near vdd and not at the stress's peak, and the hold is the
timer's shortest. The table gives the thyristor's hold, from the stress's
start to its reset, over the three corners, 1.08 and 1.32 V, -40 and
105 C, from runs of 3 us past the stress (`make network`, network_decap
and network_eight_decap with trun = 8 us, *rc*, and the schematic beside
it).

| Supply at the trigger | Shortest hold, *rc* | Where | Least margin at 600 ns | Highest far pad | Shortest hold, schematic |
|---|---|---|---|---|---|
| behind 0.1 ohm | 654 ns | fast, 105 C, 1.08 V | 0.295 V | 2.614 V | 610 ns |
| behind 0.3 ohm | 693 ns | fast, 105 C, 1.08 V | 0.290 V | 2.642 V | 646 ns |
| behind 1 ohm | 787 ns | fast, 105 C, 1.08 V | 0.276 V | 2.705 V | 732 ns |
| eight slices, behind 0.3 ohm | 646 ns | fast, 105 C, 1.08 V | 0.242 V | 2.863 V | 602 ns |

The stiffer the supply, the shorter the hold, and 1.08 V holds shorter
than 1.32 V. After the reset the far gate rises through R_U over a few
hundred nanoseconds, so the margin at 600 ns stays positive even where the
hold ends before 600 ns (the crossing below).

The same bench was run at the three corner crossings (`make crossings`,
network_decap at 1.08 and 1.32 V, -40 and 105 C, behind 0.1 and 1 ohm,
trun = 8 us, *rc*). The table gives each crossing's worst.

| Crossing | Shortest hold | Where | Least margin at 600 ns | Highest far pad |
|---|---|---|---|---|
| fast_low (ff, bcs) | 654 ns | 105 C, 1.08 V, 0.1 ohm | 0.350 V | 2.551 V |
| slow_fastpass (ss, bcs) | 458 ns | 105 C, 1.08 V, 0.1 ohm | 0.276 V | 2.720 V |
| fast_slowpass (ff, wcs) | 1148 ns | 105 C, 1.08 V, 0.1 ohm | 0.350 V | 2.540 V |

At ss devices with bcs passives the hold from an anode near the supply is
458 ns, under 600 ns, as the review of the plan estimated (414 to 460 ns on
the trigger alone). The far gate's margin at 600 ns still reads 0.437 V
there, because the gate's slow release outlasts the hold, and the margin
row is met at every crossing. No row bounds the hold itself.

## 7. Not yet run

No HOLD_N bus between the
compact macro's drawn one and the three 1 mm segments of the bench has
been run on the ramp, and no rate between 1e5 and 1e6 V/s. The bisection
covers the three conditions of section 4.5, not the fast corner. The
supply between slices was run only at the one position and behind 10 ohm.
The metal values of the ring and the bus stay at the kit's nominal values
at every corner. No stress at a pad between slices, and no sense cell
beside the trigger's own slice, was run.
