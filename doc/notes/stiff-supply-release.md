# Release on a stiff supply

## 1. Failure

With the first anode switch the clamp never let go of a stiff rail. After
a test pulse or the powered 1 A pulse, with the supply behind 0.5 to 3 ohm,
it sank 70 to 216 mA for as long as the supply lasted. The release rows of
the specification, at 1.32 V behind 10 ohm, passed only because the clamp's
own current sagged that rail by about 0.4 V.

The planted fault tests/faults/anode_switch_landed.patch puts that switch
back (gate on G1, n-well on A) in today's cell. On the schematic it holds
the clamp on to the end of the run:

| Corner, temperature, supply, source | Sink at the end of the run |
|---|---|
| tt, 27 C, 1.2 V, 0.1 ohm | 124 mA |
| tt, 105 C, 1.32 V, 1 ohm | 132 mA |
| tt, -40 C, 1.32 V, 1 ohm | releases |

    signoff sim signoff/sevrail.toml testmode --schematic --corner tt --at rsup=0.1,1

## 2. Cause

The switch from VDD to the anode A was gated by G1 and had its n-well on
A. While set, M2 is in triode, so G1 follows A, and the switch sees a
source-gate voltage of VDD - A. Once the rail stays up, that voltage opens
its channel as soon as A has fallen |Vtp| below VDD, and its source junction
feeds A as well. C_T then never falls to V_off, where M1 stops. A probe at
tt, 27 C, 1.32 V behind 1 ohm read VDD 1.19 V, A 0.77 V, G1 0.75 V and
K 0.01 V from 15 to 20 us after the pulse.

## 3. Design

The anode feed XMR now has its own gate FG and its own n-well W. FG is
the NOR of the set state and TRIG, referred to W: it sits at W, and the
feed is off, only while the pair is set and TRIG is low. The feed conducts
while the pair is reset, so an empty anode charges at power-up, and while
TRIG or TM is high, so A follows the rail to the peak of a stress. Once
TRIG falls nothing fed from VDD reaches A, and the hold ends by C_T's own
charge through R_P, whatever the supply's source resistance.

The well W sits at the higher of VDD and A. XWV ties it to VDD while the
feed is on. XWA lifts it to A once the rail falls below A after a set.
C_W holds W in between. The pair stays powered from its own anode.

After a reset, A climbs back to the rail through a second, long PMOS XMW
(2 um by 2 um), gated by RB, and the wide switch opens only about a
microsecond later, when the weak pull-down XFN1 has brought FG down. The
state is read twice: GB in the W domain for the pull-up of FG, and GBV in
the VDD domain for the pull-downs, so that they act with full gate drive
after a reset even when W sits low.

The driver's pull-up switch MU is 16 um wide, so that R_U alone sets the
slew of GATE on the latched rail at slow, -40 C, 1.08 V.

The thyristor is drawn from the cell netlist with each PMOS body in its
own well (VDD, A and W apart). DRC and LVS are clean
(`signoff run signoff/sevrail_layout.toml`).

## 4. Failures on the way

Each step below was a run of the named bench that failed, its cause and
the change that mended it.

1. Floating well. W first floated between the two well switches, and
   charge sharing onto FG as it rose sagged W below VDD, so XMR fed A
   again. Fix: C_W, and XWV gated by FG (testmode, schematic, tt,
   0.1 ohm).
2. Empty anode at power-up. FG coupled up with W as the supply rose, so
   the feed stayed shut and the pair set on an empty anode: 43 mA on a
   power-up ramp (ramp, schematic). Fix: C_GB couples GB up with W, so an
   unset pair reads as reset, and C_FG holds FG low.
3. Short hold. A weak pull-up of FG let A drain into the falling rail
   through XMR after the HBM, so the hold was 389 ns (hbm at vdd 0,
   schematic). Fix: XFP1 and XFP2 4 um by 0.5 um.
4. Late release at low W. With the whole sense in the W domain, the
   pull-down of FG had little drive once W was low after a reset, and the
   release took 1.94 us after the hold at slow, -40 C, 1.08 V, 10 ohm
   (testmode, schematic). Fix: GBV in the VDD domain drives the
   pull-downs.
5. Set again on recharge. With a strong switch that reopened right after
   the reset (XFN1 1 um by 0.6 um), A stepped from 0.58 to 1.2 V in about
   40 ns while K lagged through R_K by about 0.5 V, M2 set the pair again,
   and the clamp relaxed on and off. The extracted testmode at fast,
   105 C, 1.32 V, 0.1 ohm never released (216 mA at 13 us). The schematic
   passed with a lag of 0.36 V only. Fix: XFN1 0.3 um by 20 um and the
   recharge feed XMW. G1 then peaks at 0.014 V after the reset in the
   same extracted run.
6. Starved recharge. The first recharge feed (XMW 2 um by 4 um, gated
   from GB) met a well left at 1.96 V by the stress at slow, -40 C,
   1.32 V, so its body effect held it off and the late opening of XMR
   gave a spike above 10 uA at 9.3 us: release_stiff_stress read 4.28 us
   (tlp, extracted). Fix: XWR returns W to VDD once RB reads reset, XMW
   shortened to 2 um, and RB taken from GBV. The release after the hold
   fell to 1.07 us.

## 5. Driver pull-up

The pull-up switch MU and the length of R_U were swept on the schematic
at tt, slow and fast, 1.08 and 1.32 V, -40 and 105 C, behind 0.1 and
10 ohm (testmode and tlp). Two figures pull apart: the release after the
hold (t_fall - t_reset, budget 1 us, architecture section 4) and the peak
of TRIG after the release (row limit 0.1 V).

| MU | R_U length | Worst release after hold | Worst TRIG after release |
|---|---|---|---|
| 4 um | 7 um | 1.246 us | 0.062 V |
| 16 um | 7 um | not kept | 0.106 V |
| 16 um | 10 um | 0.952 us | 0.085 V |
| 16 um | 13 um | 1.128 us | 0.071 V |

16 um with 10 um (about 14 kohm) is kept. On the extracted clamp with the
final thyristor the release after the hold is 1.05 to 1.17 us, worst
1.169 us (tlp, slow, -40 C, 1.32 V, 10 ohm), so the block budget of 1 us
is missed by 0.17 us. No row of the specification sets it, and every
release row is met.

## 6. Block bench

benches/thyristor_stiff.sp holds the rail at 1.32 V through 0.1 ohm,
sets the pair with a TRIG pulse and prints the hold, the level V_off at
which the pair lets go, and the peak of G1 after the reset
on the schematic:

    signoff sim signoff/sevrail.toml thyristor_stiff --schematic --corner slow,fast \
      --at temp=-40,105 --at vdd=1.32


| Corner, temperature | Hold | V_off | G1 after reset | Current at the end |
|---|---|---|---|---|
| fast, 105 C | 697 ns | 0.590 V | 0.018 V | 0.27 uA |
| fast, -40 C | 808 ns | 0.686 V | 0.027 V | 0.0002 uA |
| slow, 105 C | 880 ns | 0.677 V | 0.020 V | 0.043 uA |
| slow, -40 C | 984 ns | 0.786 V | 0.027 V | 0.013 uA |

The current at the end is the supply current at 11.9 us, about 6 us after
the reset, with the rail at 1.32 V.

## 7. Rows

The new rows of signoff/sevrail.toml, worst figures on the extracted
netlist (*c*) at the three corners, from `signoff run signoff/sevrail.toml`
(verdict SIGNOFF PASS):

| Row | Limit | Worst | Where |
|---|---|---|---|
| release_stiff_test | at most 5 us | 2.083 us | slow, -40 C, 1.32 V, 0.1 ohm |
| release_stiff_stress | at most 5 us | 3.219 us | slow, -40 C, 1.08 V, 0.1 ohm |
| release_stiff_hbm | at most 5 us | 3.098 us | slow, -40 C, 1.32 V, 0.1 ohm |
| test_long_pulse | at most 5 us | 2.083 us | slow, -40 C, 1.32 V, 0.1 ohm |
| test_long_pulse_sink | at least 20 mA | 50.80 mA | slow, -40 C, 1.08 V, 0.1 ohm |
| cycle_while_set | at most 1 mA | 0.284 mA | tt, 105 C, 1.08 V, 0.1 ohm |

The rows that the change could move stay met in the same run: hbm_hold
888 ns (fast, -40 C, unpowered), release_stress 3.443 us and release_test
1.710 us (both slow, -40 C, 1.32 V, 10 ohm), ramp_quiet 0.145 mA (fast,
105 C, 1.08 V, 1e6 V/s), release_trig_stress and release_trig_test
0.094 V (fast, -40 C, 1.32 V, 10 ohm), test_sets_thyristor 0.812 V (fast,
105 C, 1.08 V) and hold_mismatch 1763 ns (tt). The planted landed switch
fails release_stiff_test in the same run's fault check.

## 8. Records outside CI

### 8.1 TM held high through power-up

benches/ramp_tm.sp raises TM with the supply from 0 V and drops it 5 us
after the top of the ramp. The clamp sinks while TM is high and releases
after TM falls. The runs were made on the extracted netlist (*c*) with the
supply behind 0.1 ohm:

    signoff sim signoff/sevrail.toml ramp_tm --corner tt,slow,fast --samples 0 \
      --at rsup=0.1 --at rate=1e5,1e6 --at temp=-40,105 --at vdd=1.08,1.32

| Corner | Sink just before TM falls | Release after TM falls | TRIG after release |
|---|---|---|---|
| tt | 72.6 to 179.8 mA | 1.32 to 1.96 us | at most 0.007 V |
| slow | 50.8 to 147.9 mA | 1.62 to 2.08 us | at most 0.006 V |
| fast | 99.8 to 224.5 mA | 1.43 to 1.73 us | at most 0.007 V |

Each of the 24 runs shows one GATE fall. The ramp rate moves no figure by
more than 1 ns, because the thyristor is set while TM is high whatever the
rate. The lowest sink is at 1.08 V and the highest at 1.32 V.

### 8.2 Release behind 1 ohm

testmode, tlp and hbm were run on the schematic with the supply behind
1 ohm, at the three corners, -40, 27 and 105 C, and 1.08, 1.2 and 1.32 V:

    signoff sim signoff/sevrail.toml testmode tlp --schematic --corner tt,slow,fast \
      --at rsup=1 --at vdd=1.08,1.2,1.32 --at temp=-40,27,105
    signoff sim signoff/sevrail.toml hbm --schematic --corner tt,slow,fast \
      --at rsup=1 --at vdd=1.08,1.2,1.32 --at temp=-40,27,105 --at trun=16e-6

| Bench | Worst release, tt | Worst release, slow | Worst release, fast | TRIG after release |
|---|---|---|---|---|
| testmode | 1.68 us | 1.81 us | 1.51 us | at most 0.032 V |
| tlp | 2.58 us | 2.94 us | 2.19 us | at most 0.032 V |
| hbm | 2.58 us | 2.91 us | 2.20 us | at most 0.032 V |

Every worst figure is at -40 C and 1.32 V. Every run released, except one
that gave no figure: tlp at fast, -40 C, 1.08 V stopped at the start of the
pulse with a time step too small at the node FG. The same point with the
pulse 1.3 ns later, or with XFN1 twice as wide, runs
through in a copy of the deck, so the stop is numerical. The same runs
also went through the 16 mismatch samples of each point, as the rows of
the configuration ask, and 12 of 432 tlp samples stopped in the same way,
all at -40 C behind 1 ohm at 1.08 or 1.2 V.

### 8.3 Crossings

`make crossings` ran the block and whole-clamp benches on the extracted
netlist (*c*) at the three corner crossings, fast_low (ff devices, bcs
passives, 105 C, 1.08 V), slow_fastpass (ss devices, bcs passives, -40 C,
1.08 V) and fast_slowpass (ff devices, wcs passives, 105 C, 1.32 V), each
row at its own supplies and temperatures, then repeated testmode and tlp
behind 0.1 ohm and hbm behind 0.1 ohm with a 16 us run.

| Row | Limit | Worst at the crossings | Where |
|---|---|---|---|
| hbm_hold | at least 600 ns | 888 ns | unpowered, every crossing |
| release_stiff_test | at most 5 us | 2.634 us | fast_slowpass, 105 C, 1.32 V |
| release_stiff_stress | at most 5 us | 3.549 us | fast_slowpass, -40 C, 1.32 V |
| release_stiff_hbm | at most 5 us | 3.547 us | fast_slowpass, -40 C, 1.32 V |
| test_long_pulse | at most 5 us | 2.634 us | fast_slowpass, 105 C, 1.32 V |
| test_long_pulse_sink | at least 20 mA | 50.93 mA | slow_fastpass, -40 C, 1.08 V |
| release_stress (10 ohm) | at most 5 us | 3.897 us | fast_slowpass, -40 C, 1.32 V |
| release_test (10 ohm) | at most 5 us | 1.977 us | fast_slowpass, 105 C, 1.32 V |
| release_trig_stress (10 ohm) | at most 0.1 V | 0.096 V | fast_slowpass, -40 C, 1.32 V |
| ramp_quiet | at most 1 mA | 0.288 mA | fast_slowpass, 105 C, 1e6 V/s |

The unpowered hold is 888 to 891 ns at every crossing; powered, behind
0.1 ohm, it is 1089 to 2489 ns. At fast_slowpass the hold is longest,
and the release after the powered 1.5 kV HBM behind 0.1 ohm still comes
within 3.55 us.

The thyristor_hold block bench gives t_hold_1p32 (anode at 1.32 V) of
697 ns at fast_low, 557 ns at slow_fastpass and 1245 ns at fast_slowpass.
The thyristor_stiff block bench, at each crossing's own supply behind
0.1 ohm, gives:

| Crossing | Hold | V_off | G1 after reset | Current at the end |
|---|---|---|---|---|
| fast_low, 1.08 V | 520 ns | 0.590 V | 0.010 V | 0.27 uA |
| slow_fastpass, 1.08 V | 330 ns | 0.818 V | 0.006 V | 0.00006 uA |
| fast_slowpass, 1.32 V | 1240 ns | 0.544 V | 0.027 V | 0.28 uA |

Every crossing releases: the supply current at the end is at most
0.28 uA, against 267 and 273 nA of leakage at the two fast crossings
(leak bench).
