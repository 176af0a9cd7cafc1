sevrail thyristor_hold: thyristor hold time against anode start voltage
* ==========================================================================
* thyristor_hold.sp : thyristor hold from a pre-charged anode
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 10
.param vt0   = 1.32
.param tset  = 9u

* supply, sinks as well as sources
* Up to vdd, then a 4 us ramp to the anode start voltage that GATE can follow
* through the driver pull-up, so the clamp stays off. The supply drops to the
* latched-rail level 30 ns after the set pulse.
Vsup   sup  0    PWL(0 0 1u {vdd} 3u {vdd} 7u {vt0} {tset+30n} {vt0} {tset+40n} 0.9)
Rsup   sup  vdd  {rsup}

* thyristor, HOLD_N into four slices
* The kick input stays on VSS, so the rail holds the anode at its start
* voltage until the set completes.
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
save v(vdd) v(xthy.a) v(xthy.g1)
compose start values 1.32 2.0 2.5 3.0
let run = 0

foreach tag 1p32 2p0 2p5 3p0
  let vstart = start[run]
  alterparam vt0 = $&vstart
  reset
  * a 20 ns step limit moves the hold by under 0.3 % against 5 ns (tt)
  tran 1n 19u 0 20n

  * state before the set, anode at the set, rail during the hold
  meas tran g1_pre_{$tag}_v find v(xthy.g1) at=8.99u
  meas tran v_a_{$tag}_v find v(xthy.a) at=9u
  meas tran vdd_hold_{$tag}_v find v(vdd) at=9.5u

  * hold, set pulse to the fall of G1 through 0.25 V
  let t_g1_{$tag} = 19u
  meas tran t_g1_{$tag} when v(xthy.g1)=0.25 fall=1 from=9u
  let t_hold = (t_g1_{$tag} - 9u)*1e9
  echo "t_hold_{$tag}_ns = $&t_hold"

  * The anode follows the sagging rail until TRIG has fallen and FG has
  * closed the feed, so the timer's own start is read 150 ns after the set.
  meas tran v_a_closed_{$tag}_v find v(xthy.a) at=9.15u
  let t_closed = (t_g1_{$tag} - 9.15u)*1e9
  echo "t_hold_closed_{$tag}_ns = $&t_closed"
  let run = run + 1
end
.endc
.end
