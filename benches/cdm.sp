sevrail cdm: 3 V, 100 ps step through 10 ohm, clamp turn-on
* ==========================================================================
* cdm.sp : charged-device edge, clamp gate past threshold
* ==========================================================================
.include ../cells/sevrail.spice
.param rsup  = 10
.param rfix  = {rsup}
.param tramp = 2u
.param t0    = 5u
.param tref  = 5.02u
.include fixture.inc

* device under test
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    50

* step of 3 V on top of the supply level, 125 ps linear (100 ps 10-90 %),
* 10 ohm, one-way so that it does not hold the rail before the step
Vcdm   cd   0    PWL(0 {vdd} {t0} {vdd} {t0+125p} {vdd+3})
Bcdm   0    ncd  I = (max(v(cd)-v(vdd),0) + 1e-5*ln(1+exp(-abs(v(cd)-v(vdd))/1e-5)))/10
Vscdm  ncd  vdd  0

.control
save v(vdd) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate) v(xdut.trig) v(svt) i(vvt)
set rail = vdd
tran 5p 5.02u 0 10n uic
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1
.endc
.include gates.inc
.control
meas tran t_cross when margin=vtp_v rise=1 from=5u
meas tran v_at_on_v find v(vdd) when margin=vtp_v rise=1 from=5u
meas tran trig_peak_v max v(xdut.trig) from=5u

* rail peak, for the datasheet
meas tran vpeak_v max v(vdd) from=5u
let t_on_ps = (t_cross - 5u)*1e12
echo "t_on_ps = $&t_on_ps"

* waveforms for the datasheet plot, in this run's own folder
set wr_singlescale
wrdata cdm_wave.txt v(vdd) gate
.endc
.end
