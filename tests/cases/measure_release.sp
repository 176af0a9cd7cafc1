release measurement on known waveforms
* ==========================================================================
* measure_release.sp : known waveforms for the release measurement
* ==========================================================================
* Placeholders in @...@ are filled in by tests/test_bench_measures.py.

.subckt fake_trigger ref
Vg1    xthy_g1 ref PWL(@G1@)
.ends

.subckt fake_slice_1 ref
Vgate  gate ref  PWL(@GATE1@)
.ends

.subckt fake_slice_2 ref
Vgate  gate ref  PWL(@GATE2@)
.ends

.subckt fake_slice_3 ref
Vgate  gate ref  PWL(@GATE3@)
.ends

.subckt fake_slice_4 ref
Vgate  gate ref  PWL(@GATE4@)
.ends

.subckt sevrail VDD VSS TM
Xtrg   VSS  fake_trigger
Xs1    VSS  fake_slice_1
Xs2    VSS  fake_slice_2
Xs3    VSS  fake_slice_3
Xs4    VSS  fake_slice_4
Vtrig  trig 0    PWL(@TRIG@)
Iload  VDD  VSS  PWL(@ILOAD@)
.ends

Vsup   sup  0    1.32
Vsense sup  vdd  0
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    1k

.control
set tend = 5.11u
set tstop = 20u
set ttail = 18u
tran 1n $tstop 0 1n
let vtp_v = 0.7
set rail = vdd
.endc
.include @BENCHES@/gates.inc
.include @BENCHES@/release.inc
.end
