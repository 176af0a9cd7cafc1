sevrail detect_tau: detector time constant and ramp rejection
* ==========================================================================
* detect_tau.sp : detector with its loads, tau and ramp level
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 5
.param tr    = {vdd/1e6}
.param tstep = {vdd/1e6 + 4u}
.csparam tr    = {vdd/1e6}
.csparam tstep = {vdd/1e6 + 4u}

* supply, ramp from 0 V at 1e6 V/s, then a 50 mV step in 1 ns
Vsup   sup  0    PWL(0 0 {tr} {vdd} {tstep} {vdd} {tstep+1n} {vdd+0.05})
Rsup   sup  vdd  {rsup}

* detector and the TRIG loads
* Thyristor with TM on VSS, four slices idle with HOLD_N on VDD.
Xdet   vdd  0    trig sevrail_detect
Xthy   vdd  0    trig 0    holdn sevrail_thyristor
XS1    vdd  0    trig vdd   sevrail_slice
XS2    vdd  0    trig vdd   sevrail_slice
XS3    vdd  0    trig vdd   sevrail_slice
XS4    vdd  0    trig vdd   sevrail_slice

* wiring of TRIG and HOLD_N, from the extracted layout of the one-clamp macro
Cwtd   trig vdd  0.45p
Cwts   trig 0    0.15p
Cwh    holdn 0   0.09p

.control
save v(vdd) v(trig)
let tstop = tstep + 500n
set tstop = "$&tstop"
* A 2 ns step limit reads tau within 0.1 % of a 0.5 ns one (tt) at a
* quarter of the run time.
tran 100p $tstop 0 2n

* TRIG at the end of the ramp
meas tran trig_1e6_v find v(trig) at=$&tr

* tail of the step response, from 80 % of the peak height to 1/e of that
meas tran trig_base_v find v(trig) at=$&tstep
meas tran trig_peak_v max v(trig) from=$&tstep
let level_hi = trig_base_v + 0.8*(trig_peak_v - trig_base_v)
let level_lo = trig_base_v + 0.8*(trig_peak_v - trig_base_v)/exp(1)
meas tran t_hi when v(trig)=level_hi fall=1 from=$&tstep
meas tran t_lo when v(trig)=level_lo fall=1 from=$&tstep
let tau_ns = (t_lo - t_hi)*1e9
echo "tau_ns = $&tau_ns"
.endc
.end
