sevrail network_cdm: 3 V, 100 ps step through 10 ohm on the far pad pair
* ==========================================================================
* network_cdm.sp : charged-device edge at the far slice, far gate turn-on
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_sense.spice
.param rsup  = 10
.param rfix  = {rsup}
.param rseg  = 0.25
.param tramp = 2u
.param t0    = 5u
.param tref  = 5.02u
.include fixture.inc
.include network.inc

* supply at the trigger's end, TM held low at the trigger's VSS
Vpadd  vdd  vdd1 0
Vpads  vss1 0    0
Rtm    tm   vss1 50

* step of 3 V on top of the supply level, 125 ps linear (100 ps 10-90 %),
* 10 ohm, between the far slice's pads and one-way, as in the cdm bench
Vcdm   cd   vssfar PWL(0 {vdd} {t0} {vdd} {t0+125p} {vdd+3})
Bcdm   vssfar ncd I = (max(v(cd)-v(vddfar),0) + 1e-5*ln(1+exp(-abs(v(cd)-v(vddfar))/1e-5)))/10
Vscdm  ncd  vddfar 0

.control
save v(vddfar) v(vssfar) v(xfar.gate) v(trigfar) v(svt) i(vvt)
tran 5p 5.02u 0 10n uic
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1

* far gate past |Vtp| against the far VDD
let margin = v(vddfar) - v(xfar.gate)
let pad = v(vddfar) - v(vssfar)
let trig_far = v(trigfar) - v(vssfar)
meas tran t_cross when margin=vtp_v rise=1 from=5u
meas tran v_at_on_v find pad when margin=vtp_v rise=1 from=5u
meas tran trig_far_v max trig_far from=5u
meas tran vpeak_v max pad from=5u
let t_on_ps = (t_cross - 5u)*1e12
echo "t_on_ps = $&t_on_ps"
.endc
.end
