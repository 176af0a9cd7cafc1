sevrail clamp_iv: clamp I(V) with GATE on VSS
* ==========================================================================
* clamp_iv.sp : clamp alone, rail voltage up to 1 A
* ==========================================================================
.include ../cells/sevrail.spice

* clamp forced with current, gate on VSS
Iforce 0    vdd  DC 0
Xclamp vdd  0    0    sevrail_clamp

* second clamp held at 3.3 V for the current at the HBM limit
Vfix   0    v33  DC -3.3
Xclp33 v33  0    0    sevrail_clamp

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
