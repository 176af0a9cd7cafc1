sevrail model ramp_lag: clamp gate lag behind slow power-up ramps
* ==========================================================================
* ramp_lag.sp : gate lag of the drawn clamp on two supply ramps
* ==========================================================================
.include ../../cells/sevrail.spice
.param rate = 2e6
.csparam vsup = {vdd}

* supply ramp behind 10 ohm, as in the ramp bench, TM left open
Vsup   sup  0    PWL(0 0 {vdd/rate} {vdd})
Rsup   sup  vdd  10
Xdut   vdd  0    tm   sevrail

* Both rates lie below the hold path's and the detector's thresholds, so
* GATE rises through the driver's pull-up alone and the lag at the ramp's
* top follows the lag law, even where the lag itself opens the clamp. The
* lag is the largest of the four slices'.
.control
save v(vdd) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate)
foreach tag 2e6 3e6
  alterparam rate = $tag
  reset
  let ttop = vsup/$tag
  let tstop = ttop + 20n
  tran 1n $&tstop 0 2n uic
  meas tran rail_top_{$tag}_v find v(vdd) at=$&ttop
  let rail_top = rail_top_{$tag}_v
  let lag = 0
  foreach slice 1 2 3 4
    meas tran gate_top find v(xdut.xs{$slice}.gate) at=$&ttop
    let slice_lag = rail_top - gate_top
    if slice_lag gt lag
      let lag = slice_lag
    end
  end
  echo "gate_lag_{$tag}_v = $&lag"
end
.endc
.end
