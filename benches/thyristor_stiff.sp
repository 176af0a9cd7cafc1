sevrail thyristor_stiff: thyristor hold on a stiff supply
* ==========================================================================
* thyristor_stiff.sp : the timing node falls through V_off on a held rail
* ==========================================================================
* The thyristor is set once with the rail held at vdd through 0.1 ohm. The
* hold must end by the timer's own charge: the anode A falls to the level
* V_off at which the pair stops regenerating, G1 falls, and the clamp lets
* go, although the rail never sags.
.include ../cells/sevrail.spice
.param rsup  = 0.1
.param tset  = 5u

* supply, sinks as well as sources, up over 2 us and then held
Vsup   sup  0    PWL(0 0 2u {vdd})
Rsup   sup  vdd  {rsup}

* thyristor, HOLD_N into four slices
* The kick input stays on VSS, so only the thyristor holds the clamp on.
Xthy   vdd  0    trig 0    holdn sevrail_thyristor
XS1    vdd  0    0    holdn sevrail_slice
XS2    vdd  0    0    holdn sevrail_slice
XS3    vdd  0    0    holdn sevrail_slice
XS4    vdd  0    0    holdn sevrail_slice

* wiring of TRIG and HOLD_N, from the extracted layout of the one-clamp macro
Cwtd   trig vdd  0.45p
Cwts   trig 0    0.15p
Cwh    holdn 0   0.09p

* set pulse, 2 V for 20 ns through 1 kohm
Vtrg   ts   0    PWL(0 0 {tset} 0 {tset+2n} 2 {tset+22n} 2 {tset+24n} 0)
Rtrg   ts   trig 1k

.control
save v(vdd) v(xthy.a) v(xthy.g1) v(xthy.k) v(xthy.fg) i(vsup)
tran 1n 12u 0 5n
let isup = -i(vsup)

* state before the set, and the anode and rail during the hold
meas tran g1_pre_v find v(xthy.g1) at=4.99u
meas tran v_a_set_v find v(xthy.a) at=5.03u
meas tran vdd_hold_v find v(vdd) at=5.5u
meas tran i_hold_a find isup at=5.5u
let i_hold_ma = i_hold_a*1e3
echo "i_hold_ma = $&i_hold_ma"

* hold, set pulse to the fall of G1 through 0.25 V; the anode there is V_off
let t_g1 = 12u
meas tran t_g1 when v(xthy.g1)=0.25 fall=1 from=5u
let t_hold_ns = (t_g1 - 5u)*1e9
echo "t_hold_ns = $&t_hold_ns"
meas tran v_off_v find v(xthy.a) at=$&t_g1
echo "v_off_v = $&v_off_v"

* after the hold: G1 stays down while the anode recharges, the pair stays
* reset, and the supply current is back to leakage
let t_after = t_g1 + 100n
meas tran g1_after_max_v max v(xthy.g1) from=$&t_after to=11.9u
meas tran v_a_end_v find v(xthy.a) at=11.9u
meas tran g1_end_v find v(xthy.g1) at=11.9u
meas tran i_end_a find isup at=11.9u
let i_end_ua = i_end_a*1e6
echo "i_end_ua = $&i_end_ua"
.endc
.end
