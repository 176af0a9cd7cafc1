sevrail hbm_neg: -1.5 kV human-body model on VDD
* ==========================================================================
* hbm_neg.sp : negative 1.5 kV HBM, peak reverse rail
* ==========================================================================
* The discharge runs through the clamp's drain to n-well junction and the
* n-well to substrate junction, which the PSP models carry as diodes.
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = 2u
.param tref  = 10u
.param t0    = 5u
.include fixture.inc

* device under test
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    50

* HBM network, a -1.5 kV step behind an uncharged 100 pF
Vhbm   h0   0    PWL(0 0 {t0} 0 {t0+1n} -1500)
Chbm   h0   h1   100p
Rhbm   h1   h2   1.5k
Lhbm   h2   h3   7.5u
Dhbm   vdd  h3   dcouple
.model dcouple D(is=1e-14 n=1)

.control
save v(vdd) i(vsense)
tran 100p 10u 0 10n uic
meas tran v_low min v(vdd) from=4.9u
let v_neg_peak_v = -v_low
echo "v_neg_peak_v = $&v_neg_peak_v"
meas tran v_end_v find v(vdd) at=9.99u
.endc
.end
