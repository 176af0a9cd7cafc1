* ==========================================================================
* sense_load.inc : trigger, four slices and TRIG bus for the sense cell
* ==========================================================================
* Needs the parameters rsup and tramp, and the sense cell's rail on the
* node local. The trigger and the slices share one rail, held at vdd by a
* source that sinks as well as sources, as a decoupled supply pad does. The
* sense cell sits at the far end of three TRIG and HOLD_N bus segments.

.include network_metal.inc

* supply and test input
Vsup   sup  0    PWL(0 0 {tramp} {vdd})
Rsup   sup  vdd  {rsup}
Rtm    tm   0    50

* trigger and four slices along the bus
XTRG   vdd     0       tm      trig1   hold1   sevrail_trigger
XS1    vdd     0       trig1   hold1   sevrail_slice
Xtrg12 trig1   trig2   0       0       network_wire
Xhld12 hold1   hold2   0       0       network_wire
XS2    vdd     0       trig2   hold2   sevrail_slice
Xtrg23 trig2   trig3   0       0       network_wire
Xhld23 hold2   hold3   0       0       network_wire
XS3    vdd     0       trig3   hold3   sevrail_slice
Xtrg3f trig3   trigfar 0       0       network_wire
Xhld3f hold3   holdfar 0       0       network_wire
XFAR   vdd     0       trigfar holdfar sevrail_slice

* sense cell beside the far slice, on its own rail
XSN    local   0       trigfar sevrail_sense
