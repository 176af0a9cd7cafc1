sevrail network_ramp: power-up ramp of the four-slice network, peak supply current
* ==========================================================================
* network_ramp.sp : power-up ramp at the trigger's end, no trigger
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_sense.spice
.param rate  = 1e6
.param rsup  = 10
.param rfix  = {rsup}
.param rseg  = 0.25
.param tramp = {vdd/rate}
.csparam tr = {vdd/rate}
.param tref  = {vdd/rate+5u}
.include fixture.inc
.include network.inc

* supply at the trigger's end, TM held low there, far pad pair idle
Vpadd  vdd  vdd1 0
Vpads  vss1 0    0
Rtm    tm   vss1 50

.control
save v(vdd) v(vddfar) v(xfar.gate) i(vsense)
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
.endc
.end
