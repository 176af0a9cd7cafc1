peak measurement on known waveforms
* ==========================================================================
* measure_peak.sp : known waveforms for the peak measurement
* ==========================================================================
* Placeholders in @...@ are filled in by tests/test_bench_measures.py.

.subckt sevrail VDD VSS TM
Vgate  gate 0    PWL(@GATE@)
.ends

Vdd    vdd  0    PWL(@VDD@)
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    1k

.control
tran 1n 10u 0 1n
@MARGIN@
set tpeak_from = 4.9u
.endc
.include @BENCHES@/peak.inc
.end
