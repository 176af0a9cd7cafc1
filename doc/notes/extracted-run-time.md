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

RC_TABLE

## 3. Times

TIME_TABLE
