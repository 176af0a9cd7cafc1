* ==========================================================================
* network_zap.inc : 1.5 kV HBM on the far pad pair
* ==========================================================================
* Needs the parameters t0 and vhbm. As in the hbm bench, a vhbm step behind
* an uncharged 100 pF stands for the charged capacitor's switch, and the
* discharge returns through the far slice's own VSS pad.
Vhbm   h0   vssfar PWL(0 0 {t0} 0 {t0+1n} {vhbm})
Chbm   h0   h1   100p
Rhbm   h1   h2   1.5k
Lhbm   h2   h3   7.5u
Dhbm   h3   vddfar dcouple
.model dcouple D(is=1e-14 n=1)
