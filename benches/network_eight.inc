* ==========================================================================
* network_eight.inc : trigger and eight slices along the core ring
* ==========================================================================
* Needs the parameter rseg, each rail's resistance from one slice to the
* next at 27 C. Node names follow network.inc, with seven segments to the
* far slice. A sense cell sits beside every slice that does not abut the
* trigger.

.include network_metal.inc

* trigger and slice 1 abut, beside the first supply pad pair
XTRG   vdd1    vss1    tm      trig1   hold1   sevrail_trigger
XS1    vdd1    vss1    trig1   hold1   sevrail_slice

* slice 2
Rvdd12 vdd1    vdd2    {rseg}  tc1={tcmetal}
Rvss12 vss1    vss2    {rseg}  tc1={tcmetal}
Xtrg12 trig1   trig2   vss1    vss2    network_wire
Xhld12 hold1   hold2   vss1    vss2    network_wire
XS2    vdd2    vss2    trig2   hold2   sevrail_slice
XSN2   vdd2    vss2    trig2   sevrail_sense

* slice 3
Rvdd23 vdd2    vdd3    {rseg}  tc1={tcmetal}
Rvss23 vss2    vss3    {rseg}  tc1={tcmetal}
Xtrg23 trig2   trig3   vss2    vss3    network_wire
Xhld23 hold2   hold3   vss2    vss3    network_wire
XS3    vdd3    vss3    trig3   hold3   sevrail_slice
XSN3   vdd3    vss3    trig3   sevrail_sense

* slice 4
Rvdd34 vdd3    vdd4    {rseg}  tc1={tcmetal}
Rvss34 vss3    vss4    {rseg}  tc1={tcmetal}
Xtrg34 trig3   trig4   vss3    vss4    network_wire
Xhld34 hold3   hold4   vss3    vss4    network_wire
XS4    vdd4    vss4    trig4   hold4   sevrail_slice
XSN4   vdd4    vss4    trig4   sevrail_sense

* slice 5
Rvdd45 vdd4    vdd5    {rseg}  tc1={tcmetal}
Rvss45 vss4    vss5    {rseg}  tc1={tcmetal}
Xtrg45 trig4   trig5   vss4    vss5    network_wire
Xhld45 hold4   hold5   vss4    vss5    network_wire
XS5    vdd5    vss5    trig5   hold5   sevrail_slice
XSN5   vdd5    vss5    trig5   sevrail_sense

* slice 6
Rvdd56 vdd5    vdd6    {rseg}  tc1={tcmetal}
Rvss56 vss5    vss6    {rseg}  tc1={tcmetal}
Xtrg56 trig5   trig6   vss5    vss6    network_wire
Xhld56 hold5   hold6   vss5    vss6    network_wire
XS6    vdd6    vss6    trig6   hold6   sevrail_slice
XSN6   vdd6    vss6    trig6   sevrail_sense

* slice 7
Rvdd67 vdd6    vdd7    {rseg}  tc1={tcmetal}
Rvss67 vss6    vss7    {rseg}  tc1={tcmetal}
Xtrg67 trig6   trig7   vss6    vss7    network_wire
Xhld67 hold6   hold7   vss6    vss7    network_wire
XS7    vdd7    vss7    trig7   hold7   sevrail_slice
XSN7   vdd7    vss7    trig7   sevrail_sense

* far slice, its supply current sensed at the pin
Rvdd7f vdd7    vddfar  {rseg}  tc1={tcmetal}
Rvss7f vss7    vssfar  {rseg}  tc1={tcmetal}
Xtrg7f trig7   trigfar vss7    vssfar  network_wire
Xhld7f hold7   holdfar vss7    vssfar  network_wire
Vifar  vddfar  vddpin  0
XFAR   vddpin  vssfar  trigfar holdfar sevrail_slice
XSN8   vddpin  vssfar  trigfar sevrail_sense
