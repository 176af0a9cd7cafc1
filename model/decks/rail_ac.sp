sevrail model rail_ac: rail capacitance and coupling to GATE and TRIG
* ==========================================================================
* rail_ac.sp : small-signal rail of the whole clamp at 100 MHz
* ==========================================================================
* whole clamp, rail held at a bias with a small AC part
.param vbias = 0
Vrail  vdd  0    DC {vbias} AC 1
Xdut   vdd  0    tm   sevrail
Rtm    tm   0    50
* The thyristor is bistable, so the operating point is started in its
* reset state: the anode, its well and K at the rail, the feed open, and
* the clamp gate at the rail.
.nodeset v(xdut.xthy.g1)=0 v(xdut.gate)={vbias}
.nodeset v(xdut.xthy.a)={vbias} v(xdut.xthy.k)={vbias} v(xdut.xthy.w)={vbias}
.nodeset v(xdut.xthy.fg)=0 v(xdut.xthy.rb)=0 v(xdut.xthy.gb)={vbias} v(xdut.xthy.gbv)={vbias}
.control
save i(vrail) v(xdut.gate) v(xdut.trig) v(xdut.xthy.g1)
shell rm -f rail_ac.txt
compose bias values 0 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0
let index = 0
while index < length(bias)
  let vb = bias[index]
  alterparam vbias = $&vb
  reset
  op
  let g1 = v(xdut.xthy.g1)
  set g1v = "$&g1"
  ac lin 1 100meg 100meg
  let c_pf = -imag(i(vrail))/(2*pi*100e6)*1e12
  let k_gate = real(v(xdut.gate))
  let k_trig = real(v(xdut.trig))
  echo "rail $&vb $&c_pf $&k_gate $&k_trig $g1v" >> rail_ac.txt
  let index = index + 1
end
echo "rail_points = $&index"
.endc
.end
