sevrail model feed_level: TRIG at which the anode feed closes
* ==========================================================================
* feed_level.sp : closing level of the anode feed on a falling TRIG
* ==========================================================================
* The rail is held at 2 V, about where a 1.5 kV discharge keeps it while
* TRIG falls back, so the feed's gate swings in the same well as then.
.param vrail = 2
.csparam vhalf = {vrail/2}
Vsup   vdd  0    PWL(0 0 1u {vdd} 2u {vdd} 2.5u {vrail})
Xthy   vdd  0    trig 0    holdn sevrail_thyristor
XS1    vdd  0    0    holdn sevrail_slice
XS2    vdd  0    0    holdn sevrail_slice
XS3    vdd  0    0    holdn sevrail_slice
XS4    vdd  0    0    holdn sevrail_slice
Cwh    holdn 0   0.09p

* TRIG sets the pair, then falls 2 V in 10 us
Vtrg   trig 0    PWL(0 0 3u 0 3.01u 2 3.5u 2 13.5u 0)
.control
save v(trig) v(xthy.fg) v(xthy.g1)
tran 2n 13.5u 0 10n
meas tran g1_set_v find v(xthy.g1) at=3.4u
meas tran v_feed_v find v(trig) when v(xthy.fg)=vhalf rise=1 from=3.5u
.endc
.end
