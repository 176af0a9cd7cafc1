* ==========================================================================
* network.inc : trigger and four slices along the core ring
* ==========================================================================
* Needs the parameter rseg, each rail's resistance from one slice to the
* next at 27 C. A sense cell sits beside every slice that does not abut
* the trigger, so that a zap at a far pad lifts TRIG.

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
XSN2   vdd2    vss2    trig2           sevrail_sense

* slice 3, its ring segment split at the middle pad position (vddm, vssm)
Rvdd2m vdd2    vddm    {rseg/2} tc1={tcmetal}
Rvddm3 vddm    vdd3    {rseg/2} tc1={tcmetal}
Rvss2m vss2    vssm    {rseg/2} tc1={tcmetal}
Rvssm3 vssm    vss3    {rseg/2} tc1={tcmetal}
Xtrg23 trig2   trig3   vss2    vss3    network_wire
Xhld23 hold2   hold3   vss2    vss3    network_wire
XS3    vdd3    vss3    trig3   hold3   sevrail_slice
XSN3   vdd3    vss3    trig3           sevrail_sense

* far slice, its supply current sensed at the pin
Rvdd3f vdd3    vddfar  {rseg}  tc1={tcmetal}
Rvss3f vss3    vssfar  {rseg}  tc1={tcmetal}
Xtrg3f trig3   trigfar vss3    vssfar  network_wire
Xhld3f hold3   holdfar vss3    vssfar  network_wire
Vifar  vddfar  vddpin  0
XFAR   vddpin  vssfar  trigfar holdfar sevrail_slice
XSN4   vddpin  vssfar  trigfar         sevrail_sense
