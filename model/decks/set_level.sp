sevrail model set_level: TRIG level that sets the thyristor
* ==========================================================================
* set_level.sp : slow TRIG ramp into the thyristor
* ==========================================================================
Vsup   vdd  0    PWL(0 0 1u {vdd})
Xthy   vdd  0    trig 0    holdn sevrail_thyristor
XS1    vdd  0    0    holdn sevrail_slice
XS2    vdd  0    0    holdn sevrail_slice
XS3    vdd  0    0    holdn sevrail_slice
XS4    vdd  0    0    holdn sevrail_slice
Cwtd   trig vdd  0.45p
Cwts   trig 0    0.15p
Cwh    holdn 0   0.09p
* TRIG ramp, 1 V in 10 us after the supply settles
.csparam vhalf = {vdd/2}
Vtrg   trig 0    PWL(0 0 3u 0 13u 1)
.control
save v(trig) v(holdn) v(xthy.g1)
tran 2n 13u 0 10n
meas tran v_set_v find v(trig) when v(holdn)=vhalf fall=1
.endc
.end
