sevrail leak: standby supply current after power-up
* ==========================================================================
* leak.sp : standby leakage, from a transient after power-up
* ==========================================================================
* The current is read from the transient, never from an operating point,
* because the thyristor may sit in either state at a bare operating point.
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = {vdd/1e4}
.csparam tr = {vdd/1e4}
.param tref  = {vdd/1e4+1m}
.include fixture.inc

* device under test, TM floating
Xdut   vdd  0    tm   sevrail

.control
save v(vdd) i(vsense)
let tstop = tr + 1m
let tfrom = tstop - 20u
set tstop = "$&tstop"
set tfrom = "$&tfrom"
tran 10n $tstop 0 1u uic
meas tran i_leak_a avg i(vsense) from=$tfrom to=$tstop
let i_leak_na = i_leak_a*1e9
echo "i_leak_na = $&i_leak_na"
.endc
.end
