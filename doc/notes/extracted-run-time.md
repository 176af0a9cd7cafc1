# Run time of the extracted clamp

## 1. Step caps

Extracted, the clamp is some 750 MOS devices a run in place of one, and
ngspice spends most of a run loading the PSP models: in one hbm run at slow
with the first extracted clamp, 26 s of 33 s went to the matrix load, over
5,300 time points. Half of those points sat in the quiet power-up before
the stress, at the deck's 2 ns step cap. The caps were raised as below. The
fast edges still get fine steps, because each stress source's corners are
breakpoints and the step control follows the waveform.

| Deck | Cap before | Cap now | Check, same netlist |
|---|---|---|---|
| hbm, hbm_neg | 2 ns | 10 ns | hbm at slow, 105 C, 1.32 V: vpeak_v 3.0030 and 3.0056 V, t_hold_ns 1216.1 and 1215.9 ns, 34 s and 12 s |
| cdm | 100 ps | 10 ns | cdm at slow, 1.32 V: t_on_ps 176 and 176 ps, about 8 minutes and 7 s |
| tlp, testmode, dip | 5 ns | 10 ns | |
| ramp | a tenth of the ramp, at most 5 ns | a tenth of the ramp, at most 20 ns | |

The checks were run in ngspice from a run folder of
`signoff sim signoff/sevrail.toml hbm` (and cdm) on a scratch copy with the
clamp's extracted netlist.

## 2. Where resistance is extracted

With signoff's parasitics = "rc" the netlist of the whole clamp holds some
5,400 resistors, Magic's resistance extraction takes about 3 minutes on one
core, and an hbm run about 44 s. With capacitance only the extraction takes
seconds and the same hbm run about 18 s. The whole of
`signoff run signoff/sevrail.toml` with "rc" took 31 minutes of wall time
on 8 cores, with 9,200 core-seconds of simulation and one extraction for
each of the four planted faults. That is too long for CI on a 2-core
machine.

Resistance is therefore extracted where a row's figure lives in it. The
turn-on rows (hbm_peak, locked, and the own row cdm_on_rc) and the rail at
1 A (own row function_rc) are judged with "rc" in
signoff/sevrail_layout.toml. Every row of signoff/sevrail.toml, those three
included, is judged on the capacitance-only netlist. The table compares the
two netlists on the rows that stay capacitance-only, from the whole run
with "rc" and the whole run with "c" on the same layout.

| Row | Worst, rc | Worst, c |
|---|---|---|
| leak_typ | 0.427 nA | 0.428 nA |
| leak_fast_hot | 272.6 nA | 272.6 nA |
| hbm_hold | 889.4 ns | 888.3 ns |
| ramp_quiet | 0.628 mA | 0.632 mA |
| release_stress | 2.673 us | 2.678 us |
| release_test | 1.118 us | 1.116 us |
| hold_mismatch | 1306 ns | 1312 ns |
| release_mismatch | 2.321 us | 2.316 us |
| ramp_mismatch | 0.190 mA | 0.206 mA |
| dip_quiet | 0.0473 mA | 0.0473 mA |
| release_trig_stress | 0.0710 V | 0.0689 V |
| test_sets_thyristor | 0.939 V | 0.928 V |
| hbm_peak | 2.908 V | 2.830 V |
| cdm_on | 163 ps | 143 ps |
| function | 2.912 V | 2.648 V |
| test_sink (stretch) | 58.9 mA | 62.5 mA |

The rows that stay capacitance-only agree within a few percent. The last
four do not: the turn-on rows and the rail at 1 A read better without
resistance, and those are the rows judged again with it. The test-mode sink
at 1.08 V behind 1 ohm drops by 6 % through the rails, which a stretch row
shows and nothing gates.

## 3. Times

Each figure below is from one whole run on this machine's 8 cores, with
the mean and longest wall time of one simulation, each on one core.

| Run | Simulations | Mean (s) | Longest (s) |
|---|---|---|---|
| sevrail_layout.toml, hbm, rc | 18 | 39 | 49 |
| sevrail_layout.toml, cdm, rc | 3 | 23 | 25 |
| sevrail_layout.toml, tlp, rc | 12 | 67 | 76 |
| sevrail.toml, hbm with its fault, c | 52 | 18 | 26 |
| sevrail.toml, tlp with its fault, c | 41 | 32 | 41 |
| sevrail.toml, testmode with its faults, c | 43 | 26 | 35 |
| sevrail.toml, dip, c | 12 | 34 | 38 |
| sevrail.toml, ramp, c | 40 | 9 | 16 |
| sevrail.toml, leak and cdm, c | 5 | 15 | 20 |

The drawn-clamp configuration spent 1,577 core-seconds in simulation after
203 s of RC extraction on one core, and 27 s of DRC and 15 s of LVS. The
models configuration spent 4,242 core-seconds of simulation with its four
faults, each of which redraws and extracts the layout in its own copy.
`make signoff`, both configurations, took 18.4 minutes of wall time and
102 minutes of processor time. On a 2-core machine that is about an hour,
inside CI's 120 minutes.

The whole `.ci/run`, in a fresh clone with an empty HOME and nothing beside
it, took 19.0 minutes of wall time and 102 minutes of processor time on this
8-core machine, set-up included, and exited 0.

With the model bench (three corners and its fault) and the sixth fault,
the whole `.ci/run` in a fresh clone, with an empty HOME and nothing beside
it, exited 0 after 25.8 minutes of wall time and 106 minutes of processor
time on the same machine. Sweeps outside CI held three of the eight cores
during that run, so the wall time is high. The model bench took 1.5 to 2
minutes a corner on one core, most of it in the model's two integrations, the
rail's small-signal run and the two transistor HBM runs.

With the stiff-supply rows (release_stiff_test, release_stiff_stress,
release_stiff_hbm, test_long_pulse and cycle_while_set, each on the
capacitance-only netlist) and the seventh fault, the whole `.ci/run` in a
fresh clone, with an empty HOME and nothing beside it, exited 0 after 26.3
minutes of wall time and 146 minutes of processor time on this 8-core
machine. Of that, the drawn-clamp configuration took 193 s of extraction and
344 s of rows, and the models configuration 704 s of rows and 482 s of
faults, as signoff printed them. The function_rc bench now stops 1 us after
its pulse; at tt it gave the same figures as before (2.5102 and 2.7433 V) in about 33 s a run instead of
about 70 s. The run is 1.3 minutes over the 25-minute aim on 8 cores. On a
2-core machine the 146 processor-minutes would take about 75 to 80 minutes,
an estimate that was not run, inside CI's 120 minutes.

On the compact layout, with the area rows and the whole-macro obstruction
in the abstract, the whole `.ci/run` in a fresh clone, with an empty HOME
and nothing beside it, exited 0 after 24.5 minutes of wall time and 147
minutes of processor time on this 8-core machine. The drawn-clamp
configuration took 53 s of extraction and 234 s of rows, and the models
configuration 710 s of rows and 486 s of faults, as signoff printed them.
The resistance extraction is four times faster than on the former layout,
because the rails' stripes carry few Via3 (layout note, section 4). On a
2-core machine the 147 processor-minutes would take about 75 to 80 minutes,
an estimate that was not run, inside CI's 120 minutes.

With the model's own on-time row (model_on_time) and its two new block
decks in the model bench, the whole `.ci/run` in a fresh clone of commit
5f463b7, with an empty HOME and nothing beside it, exited 0 after 51.1
minutes of wall time and 314 minutes of processor time on this 8-core
machine. The drawn-clamp configuration took 85 s of extraction and 483 s
of rows, and the models configuration 1508 s of rows and 952 s of faults,
as signoff printed them. Every row's figure other than the model's was the
same as in the last record, and the drawn-clamp configuration, which this
change did not touch, took 2.1 times its recorded 234 s of rows; the
device tables (`make -C tables tables`), also unchanged, took 31 s against
the recorded 20 s. So this machine ran at about half the speed of the one
of the last record. The model bench took about 290 s a corner, of which
the new decks (feed_level.sp and the two ramps of ramp_lag.sp on the drawn
clamp) took about 31 s and the model's two integrations about 88 s. Its
reruns under the fault kick_gate_grounded cost as much again. The run is
21 minutes over the 30-minute aim on 8 cores. On a 2-core machine of this
speed the 314 processor-minutes would take about 160 minutes, over CI's
120, an estimate that was not run. A second run, in a fresh clone of commit
69d1630 (the same code with one unused import dropped and the documents
renewed), also exited 0 with both configurations SIGNOFF PASS and the same
figures, after 52.5 minutes of wall time.

With the clamp split into a trigger and four slices, the whole `.ci/run`
in a fresh clone of commit 0be7002, with an empty HOME and nothing beside
it, exited 2 after 97 minutes of wall time on this 8-core machine, because
one planted fault was not caught (below).
Processor time was not measured for this run. `make test` now runs five
configurations. signoff printed these times: the slice and the trigger
alone, under a minute of checks each; the compact macro with resistance,
112 s of extraction, 850 s of rows (483 s for the one-clamp drawing) and
27 s for its layout fault; the network, 464 s of rows and 300 s for its
two faults, all new; the models configuration, 1754 s of rows (1508 s
before) and 2348 s of faults (952 s before). The benches that grew
are the macro's hbm, cdm and tlp on the flat *rc* netlist of the drawn
macro, whose rails now extract into more pieces, and the model bench,
whose thyristor_hold and detect_tau decks load four slices. The fault
kick_gate_grounded reruns the model bench one corner after another, about
13 minutes a corner, and is the longest single step. The run is over the
30-minute aim on 8 cores, and on a 2-core machine of this speed it would
not end inside CI's 120 minutes (an estimate that was not run).

The failed fault is timing_cap_quarter. With C_T at a quarter, every hbm
run stopped on the probe v(xdut.xtrg.xthy_g1), so hbm_hold gave no value
rather than failing. The cause was the drawing, not the probe. C_T keeps
its 12 fingers at a quarter of the width, so they are 5 um tall, and the
band drew each body strip only 1 um above its fingers. The strips then
stopped short of the band's top ring and of the resistors' VSS ends, the
patched trigger failed LVS (`signoff extract signoff/sevrail.toml
sevrail_trigger` on a patched copy: 25 NMOS in the layout against 14 in
the schematic), and its netlist carried no schematic names. The band's
strips now reach its top ring whatever the fingers' height, which leaves
the nominal drawing unchanged (every polygon of the three GDS files
compared equal). On the patched copy the trigger then matches, and
`signoff sim signoff/sevrail.toml hbm --corner fast --samples 0 --at
vdd=0,1.32 --at temp=-40,105` reads hbm_hold 424 to 462 ns, under 600 ns
at every point (at tt, 27 C, unpowered it still reads 632 ns).

Three changes then shortened the run. The model bench runs its decks up
to four at a time, one single-threaded ngspice process each, so one
corner takes about as long as its longest deck (model note, section 2).
detect_tau runs with a 2 ns step limit in place of 0.5 ns and
thyristor_hold with 20 ns in place of 5 ns: at tt, on the extracted cells,
tau moved from 45.32 to 45.30 ns and the four holds by 0.3 % at most,
while the two decks ran in 46 s and 113 s against about 160 s and 255 s
(`signoff sim signoff/sevrail.toml detect_tau` and `thyristor_hold`, tt,
one core, with the step limit changed in a copy of each run's deck). The
three corners of the model bench then took 4.4 minutes together on 8
cores (`signoff sim signoff/sevrail.toml model --corner tt,slow,fast
--samples 0 -j 3`), and every model row stayed met. Last, `make signoff`
runs the slice and the trigger first, then the macro and the network one
after the other beside the main configuration (`make -j 2 -O`), so that
their runs use the cores that the planted faults, one core each, leave
idle.

With the three changes and the trigger's start-up capacitor C_HN (design
note on the network, section 5), `.ci/run` in a fresh clone of commit
53096db, with an empty HOME and nothing beside it, exited 0 after 61.0
minutes of wall time on this 8-core machine, with every configuration
SIGNOFF PASS. It used 432 processor-minutes (25,851 s user and 99 s
system, from /usr/bin/time around the run, which counts every waited-for
child). signoff printed these times, with the two streams sharing the
cores: the macro, 140 s of extraction, 1600 s of rows and 42 s for its
fault; the network, 845 s of rows and 491 s for its faults; the main
configuration, 2512 s of rows and 1025 s of faults (the fault
kick_gate_grounded 806 s, against 2342 s before). The main
configuration's rows and faults are the longest stream, about 59
minutes. The run is still twice the 30-minute aim on 8 cores, and on a
2-core machine of this speed the 432 processor-minutes would take about
216 minutes, over CI's 120 (an estimate that was not run). The benches
that carry the time are the main configuration's tlp, testmode, hbm,
dip and cycle runs, 160 runs that averaged 49 to 75 s each on the *c*
netlist in the run of 0be7002, and the macro's hbm, cdm and tlp on its
flat *rc* netlist.

A last run in a fresh clone of commit 78e7743 (one comment changed in
the thyristor netlist) also exited 0 with every configuration SIGNOFF
PASS, after 59.3 minutes of wall time and 422 processor-minutes (25,206 s
user and 94 s system). Its figures equal those of 53096db, apart from the
macro's *rc* runs, whose cdm_on_rc read 145 ps against 143 ps and whose
hbm_peak and function_rc moved in the fourth digit.

With the sense cell's own configuration, the decoupled network rows and
the TopMetal2 straps on the macro, the whole `.ci/run` in a fresh clone of
commit 76adb84, with an empty HOME and nothing beside it, exited 0 with
all six configurations SIGNOFF PASS after 56.3 minutes of wall time on
this 8-core machine. Its processor time was not measured. Records outside
CI (`make network` on the schematic and the decoupled crossings on *rc*)
ran beside it at the lowest priority and took what the run left idle.
signoff printed these times: the macro, 101 s of extraction, 2267 s of
rows and 28 s for its fault; the network, 710 s of rows and 234 s for its
faults; the sense cell, 20 s of rows and 20 s for its fault; the main
configuration, 1901 s of rows and 1064 s of faults. The macro's rows took
1.4 times the 1600 s of the last record, because the straps add about 900
resistors to its *rc* netlist and its tlp runs took up to 6 minutes each
while both streams and the records shared the cores. The network's 24
decoupled runs stop 700 ns into the stress. The run stays about twice the
30-minute aim on 8 cores, and a 2-core machine would not finish it inside
CI's 120 minutes (an estimate that was not run).

A second run, in a fresh clone of commit 8211d47 (the same code as
76adb84, with documents changed after it), with an empty HOME, nothing
beside it and nothing else running on the machine, exited 0 with all six
configurations SIGNOFF PASS and the same figures, after 40.3 minutes of
wall time on this 8-core machine. It used 303 processor-minutes (18,075 s
user and 84 s system, from /usr/bin/time around the run). signoff printed
these times: the macro, 87 s of extraction, 1528 s of rows and 28 s for
its fault; the network, 556 s of rows and 199 s for its faults; the sense
cell, 16 s of rows and 15 s for its fault; the main configuration, 1499 s
of rows and 765 s of faults. The run is 1.3 times the 30-minute aim on 8
cores, and on a 2-core machine of this speed the 303 processor-minutes
would take about 150 minutes, over CI's 120 (an estimate that was not
run).
