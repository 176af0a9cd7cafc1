sevrail dip: supply dip to 0.4 V and back, peak supply current
* ==========================================================================
* dip.sp : slow supply dip on a powered rail, no trigger
* ==========================================================================
* The supply here sinks as well as sources, so that it can pull the rail
* down. The thyristor's anode must follow the dip and stay reset.
.include ../cells/sevrail.spice
.param rate  = 1e6
.param rsup  = 10
.param vdip  = 0.4
.param t0    = 20u
.param tdip  = {(vdd-vdip)/rate}

* supply, 1e5 V/s power-up, dip at t0
Vsup   sup  0    PWL(0 0 {vdd/1e5} {vdd} {t0} {vdd} {t0+tdip} {vdip} {t0+2*tdip} {vdd})
Rsup   sup  nsup {rsup}
Vsense nsup vdd  0

* device under test, TM floating
Xdut   vdd  0    tm   sevrail

.control
save v(vdd) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate) i(vsense)
tran 1n 30u 0 10n uic
meas tran i_peak_a max i(vsense) from=20u to=30u
let i_peak_ma = i_peak_a*1e3
echo "i_peak_ma = $&i_peak_ma"
.endc
.end
