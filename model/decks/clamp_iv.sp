sevrail model clamp_iv: clamp current against rail voltage, GATE on VSS
* ==========================================================================
* clamp_iv.sp : clamp I(V) table for the model
* ==========================================================================
* one slice's clamp alone, gate on VSS
Vrail  vdd  0    DC 0
Xclamp vdd  0    0    sevrail_clamp
.control
save i(vrail)
dc Vrail 0 4 0.02
let i_clamp = -i(vrail)
set wr_singlescale
wrdata clamp_iv.txt i_clamp
let points = length(i_clamp)
echo "clamp_iv_points = $&points"
.endc
.end
