sevrail tlp_iv: TLP I-V of the whole clamp on the powered rail
* ==========================================================================
* tlp_iv.sp : 100 ns TLP levels, quasi-static rail voltage and current
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = 2u
.param t0    = 5u
.param tref  = 5.2u
.param itlp  = 1
.include fixture.inc

* device under test
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    50

* TLP behind 50 ohm, 10 ns edges, one-way as in the tlp bench
* The line is charged to 50 ohm times the level plus 3.3 V, so the 1 A
* level is the tlp bench's own 53.3 V stress.
Vtlp   tl   0    PWL(0 0 {t0} 0 {t0+10n} {50*itlp+3.3} {t0+100n} {50*itlp+3.3} {t0+110n} 0)
Btlp   0    ntl  I = (max(v(tl)-v(vdd),0) + 1e-4*ln(1+exp(-abs(v(tl)-v(vdd))/1e-4)))/50
Vstlp  ntl  vdd  0

.control
save v(vdd) i(vstlp)

* levels and their figure names
* Lists index from 1. Every level measures into names of its own, so no
* figure can keep a value from an earlier level.
set levels  = ( 0.1          0.25          0.5          0.75          1          1.5          2          2.5          )
set vnames  = ( v_tlp_0p1a_v v_tlp_0p25a_v v_tlp_0p5a_v v_tlp_0p75a_v v_tlp_1a_v v_tlp_1p5a_v v_tlp_2a_v v_tlp_2p5a_v )
set inames  = ( i_tlp_0p1a_a i_tlp_0p25a_a i_tlp_0p5a_a i_tlp_0p75a_a i_tlp_1a_a i_tlp_1p5a_a i_tlp_2a_a i_tlp_2p5a_a )

* one transient a level, mean over 70 to 90 ns of the pulse
let index = 1
foreach vname $vnames
  let level = $levels[$&index]
  alterparam itlp = $&level
  reset
  tran 200p 5.2u 0 10n uic
  meas tran $vname avg v(vdd) from=5.07u to=5.09u
  meas tran $inames[$&index] avg i(vstlp) from=5.07u to=5.09u
  let index = index + 1
end
.endc
.end
