release measurement on known waveforms
* ==========================================================================
* measure_release.sp : known waveforms for the release measurement
* ==========================================================================
* Placeholders in @...@ are filled in by tests/test_bench_measures.py.

.subckt fake_thyristor ref
Vg1    g1   ref  PWL(@G1@)
.ends

.subckt sevrail VDD VSS TM
Xthy   VSS  fake_thyristor
Vgate  gate 0    PWL(@GATE@)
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
let margin = v(vdd) - v(xdut.gate)
let vtp_v = 0.7
.endc
.include @BENCHES@/release.inc
.end
