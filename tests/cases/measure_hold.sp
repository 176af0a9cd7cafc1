hold measurement on known waveforms
* ==========================================================================
* measure_hold.sp : known waveforms for the hold measurement
* ==========================================================================
* Placeholders in @...@ are filled in by tests/test_bench_measures.py.

.subckt fake_thyristor ref
Vg1    g1   ref  PWL(@G1@)
.ends

.subckt sevrail VDD VSS TM
Xthy   VSS  fake_thyristor
Vgate  gate 0    PWL(@GATE@)
.ends

Vdd    vdd  0    1.32
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    1k

.control
set tstress = 5u
set tstop = 10u
tran 1n $tstop 0 1n
let margin = v(vdd) - v(xdut.gate)
let vtp_v = 0.7
.endc
.include @BENCHES@/hold.inc
.end
