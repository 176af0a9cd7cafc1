sevrail hbm: 1.5 kV human-body model on VDD
* ==========================================================================
* hbm.sp : 1.5 kV HBM, peak rail, hold time and release
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = 2u
.param t0    = 5u
.param trun  = 10u
.param tref  = {trun}
.param vhbm  = 1500
.param rbus  = 0
.csparam trun = {trun}
.include fixture.inc

* device under test, behind a pad-to-clamp bus of rbus in each rail
* Each bus is a source of rbus times its own current rather than a
* resistor, which ngspice would raise to 1e-12 ohm at rbus = 0. TM is held
* low at the clamp's own VSS.
Vbusp  vdd   busp 0
Hbusp  busp  vddc Vbusp {rbus}
Vbusn  vssc  busn 0
Hbusn  busn  0    Vbusn {rbus}
Xdut   vddc  vssc tm   sevrail
Rtm    tm    vssc 50

* HBM network, a vhbm step (1.5 kV) behind an uncharged 100 pF
* The step stands for the charged capacitor's switch, which an ideal
* switch would make stall the time step.
Vhbm   h0   0    PWL(0 0 {t0} 0 {t0+1n} {vhbm})
Chbm   h0   h1   100p
Rhbm   h1   h2   1.5k
Lhbm   h2   h3   7.5u
Dhbm   h3   vdd  dcouple
.model dcouple D(is=1e-14 n=1)

.control
save v(vdd) v(vddc) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate) v(xdut.trig) v(xdut.xtrg.xthy_g1) i(vsense) v(svt) i(vvt)
set tstress = 5u
set rail = vddc

* release read from the discharge's start; trun sets the run length
set tend = 5u
let tstop_s = trun
let ttail_s = trun - 2u
set tstop = "$&tstop_s"
set ttail = "$&ttail_s"
tran 100p $tstop 0 10n uic
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1
.endc
.include gates.inc
.control

* rail when the last gate passes |Vtp|, and the least gate margin 600 ns
* into the stress. Each slice's GATE is labelled at the clamp finger
* farthest from its kick, so each margin is that slice's slowest one.
meas tran v_at_gate_v find v(vdd) when margin=vtp_v rise=1 from=5u
meas tran gate_margin_v find margin at=5.6u
set tpeak_from = 4.9u

* waveforms for the datasheet plot, in this run's own folder
set wr_singlescale
wrdata hbm_wave.txt v(vdd) gate v(xdut.xtrg.xthy_g1)
.endc
.include peak.inc
.include hold.inc
.include release.inc
.end
