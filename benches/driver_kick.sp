sevrail driver_kick: kick NMOS pulling the clamp gate past threshold
* ==========================================================================
* driver_kick.sp : TRIG step to clamp turn-on, gate charge
* ==========================================================================
.include ../cells/sevrail.spice
.param t0    = 1n

* stiff supply with local decoupling
Vsup   sup  0    DC {vdd}
Rsup   sup  vdd  1
Cdec   vdd  0    10p

* four slices' drivers idle (HOLD_N high) and their clamps, gate currents
* sensed; each gate's wiring is a quarter of the one-clamp estimate
.subckt sliceg vdd trig
Xdrv   vdd  0    vdd  trig gated sevrail_driver
Vsgate gated gate 0
Xclamp vdd  0    gate sevrail_clamp
Cwgd   gate vdd  0.325p
Cwgs   gate 0    0.4p
.ends sliceg
Xs1    vdd  trig sliceg
Xs2    vdd  trig sliceg
Xs3    vdd  trig sliceg
Xs4    vdd  trig sliceg

* wiring of TRIG, from the extracted layout of the whole clamp
Cwtd   trig vdd  0.45p
Cwts   trig 0    0.15p

* TRIG step to 1.5 V through 50 ohm, 125 ps linear (100 ps 10-90 %)
Vtrig  ts   0    PWL(0 0 {t0} 0 {t0+125p} 1.5)
Rtrig  ts   trig 50

* clamp threshold reference
* one 20 um finger of the clamp, drain at gate, |Vtp| at 100 nA W/L
Vvt    svt  0    0
XVT    0    0    svt  svt  sg13_hv_pmos w=20u l=0.5u ng=1

.control
dc Vvt 0 2 2m
let ivt = -i(vvt)
meas dc vtp_v when ivt=4e-6

save v(vdd) v(xs1.gate) v(xs2.gate) v(xs3.gate) v(xs4.gate)
save i(v.xs1.vsgate) i(v.xs2.vsgate) i(v.xs3.vsgate) i(v.xs4.vsgate)
tran 1p 6n 0 2p

* step start to V(VDD) - V(GATE) past |Vtp|, the latest of the four slices
* gate capacitance, charge moved up to 5 ns after the step, summed
* The swing is taken on V(VDD) - V(GATE), because most of the gate charge
* sits against the channel and the n-well, and the rail droops as the clamp turns on.
let t_cross_last = 0
let c_gate_pf = 0
foreach slice 1 2 3 4
  let margin = v(vdd) - v(xs{$slice}.gate)
  meas tran t_cross when margin=dc1.vtp_v rise=1 from=1n
  if t_cross gt t_cross_last
    let t_cross_last = t_cross
  end
  let qgate = integ(i(v.xs{$slice}.vsgate))
  let last = length(qgate) - 1
  let c_gate_pf = c_gate_pf - qgate[last]/(margin[last] - margin[0])*1e12
end
let t_kick_ps = (t_cross_last - 1n)*1e12
echo "t_kick_ps = $&t_kick_ps"
echo "c_gate_pf = $&c_gate_pf"
.endc
.end
