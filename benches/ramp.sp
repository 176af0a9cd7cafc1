sevrail ramp: supply ramp from 0 V, peak supply current
* ==========================================================================
* ramp.sp : power-up ramp, no trigger
* ==========================================================================
.include ../cells/sevrail.spice
.param rate  = 1e6
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = {vdd/rate}
.csparam tr = {vdd/rate}
.param tref  = {vdd/rate+5u}
.include fixture.inc

* device under test, TM floating
Xdut   vdd  0    tm   sevrail

.control
save v(vdd) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate) i(vsense)
let tstop = tr + 5u
set tstop = "$&tstop"
let tmax = tr/10
if tmax gt 20n
  let tmax = 20n
end
set tmax = "$&tmax"
tran 100p $tstop 0 $tmax uic
meas tran i_peak_a max i(vsense)
let i_peak_ma = i_peak_a*1e3
echo "i_peak_ma = $&i_peak_ma"

* supply current 5 us after the ramp, for ramps fast enough to trigger
let tlast = $tstop - 10n
meas tran i_end_a find i(vsense) at=$&tlast
let i_end_ua = i_end_a*1e6
echo "i_end_ua = $&i_end_ua"
.endc
.end
