sevrail clamp_iv: clamp I(V) with GATE on VSS
* ==========================================================================
* clamp_iv.sp : four slices' clamps, rail voltage up to 1 A
* ==========================================================================
.include ../cells/sevrail.spice

* clamps forced with current, gates on VSS
Iforce 0    vdd  DC 0
Xclp1  vdd  0    0    sevrail_clamp
Xclp2  vdd  0    0    sevrail_clamp
Xclp3  vdd  0    0    sevrail_clamp
Xclp4  vdd  0    0    sevrail_clamp

* second set held at 3.3 V for the current at the HBM limit
Vfix   0    v33  DC -3.3
Xfix1  v33  0    0    sevrail_clamp
Xfix2  v33  0    0    sevrail_clamp
Xfix3  v33  0    0    sevrail_clamp
Xfix4  v33  0    0    sevrail_clamp

.control
save v(vdd) i(vfix)
dc Iforce 0 1 2m

* rail at 0.5 A and 1 A, slope between them
meas dc v_0p5a_v find v(vdd) at=0.5
meas dc v_1a_v find v(vdd) at=1
let r_on_ohm = (v_1a_v - v_0p5a_v)/0.5
echo "r_on_ohm = $&r_on_ohm"

meas dc i_at_3p3_a find i(vfix) at=0
.endc
.end
