sevrail model rail_ac: rail capacitance and coupling to GATE and TRIG
* ==========================================================================
* rail_ac.sp : small-signal rail of the whole clamp at 100 MHz
* ==========================================================================
.include ../../cells/sevrail.spice

* whole clamp, rail held at a bias with a small AC part
.param vbias = 0
Vrail  vdd  0    DC {vbias} AC 1
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    50
* The thyristor is bistable, so the operating point is started in its
* reset state: the anode, its well and K at the rail, the feed open, and
* the clamp gates at the rail. The model's one gate stands for the four
* slices' gates, so its coupling is their mean.
.nodeset v(xdut.xtrg.xthy.g1)=0 v(xdut.xs1.gate)={vbias} v(xdut.xs2.gate)={vbias}
.nodeset v(xdut.xs3.gate)={vbias} v(xdut.xs4.gate)={vbias}
.nodeset v(xdut.xtrg.xthy.a)={vbias} v(xdut.xtrg.xthy.k)={vbias} v(xdut.xtrg.xthy.w)={vbias}
.nodeset v(xdut.xtrg.xthy.fg)=0 v(xdut.xtrg.xthy.rb)=0 v(xdut.xtrg.xthy.gb)={vbias}
.nodeset v(xdut.xtrg.xthy.gbv)={vbias}
.control
save i(vrail) v(xdut.xs1.gate) v(xdut.xs2.gate) v(xdut.xs3.gate) v(xdut.xs4.gate)
save v(xdut.trig) v(xdut.xtrg.xthy.g1)
shell rm -f rail_ac.txt
compose bias values 0 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0
let index = 0
while index < length(bias)
  let vb = bias[index]
  alterparam vbias = $&vb
  reset
  op
  let g1 = v(xdut.xtrg.xthy.g1)
  set g1v = "$&g1"
  ac lin 1 100meg 100meg
  let c_pf = -imag(i(vrail))/(2*pi*100e6)*1e12
  let k_gate = real(v(xdut.xs1.gate) + v(xdut.xs2.gate) + v(xdut.xs3.gate) + v(xdut.xs4.gate))/4
  let k_trig = real(v(xdut.trig))
  echo "rail $&vb $&c_pf $&k_gate $&k_trig $g1v" >> rail_ac.txt
  let index = index + 1
end
echo "rail_points = $&index"
.endc
.end
