sevrail network_testmode: tester pulse on TM, sink current and far release
* ==========================================================================
* network_testmode.sp : TM pulse through the network, far slice's share
* ==========================================================================
.include ../cells/sevrail_trigger.spice
.include ../cells/sevrail_slice.spice
.include ../cells/sevrail_sense.spice
.param rsup  = 10
.param rfix  = {rsup}
.param rseg  = 0.25
.param tramp = 2u
.param t0    = 5u
.param tpulse = 2u
.param tafter = 13u
.param tref  = {t0+tpulse+tafter+2u}
.csparam tpulse = {tpulse}
.csparam tafter = {tafter}
.include fixture.inc
.include network.inc

* supply at the trigger's end
Vpadd  vdd  vdd1 0
Vpads  vss1 0    0

* tester driver at the trigger, 50 ohm, 10 ns edges, high for tpulse (2 us)
* at the supply level
Vtm    tmd  vss1 PWL(0 0 {t0} 0 {t0+10n} {vdd} {t0+tpulse} {vdd} {t0+tpulse+10n} 0)
Rtm    tmd  tm   50

.control
save v(vdd) v(vddfar) v(vssfar) v(xfar.gate) v(xtrg.xthy.g1) i(vsense) i(vifar) v(svt) i(vvt)
let tend_s = 5u + tpulse + 10n
let tstop_s = tend_s + tafter
let ttail_s = tstop_s - 2u
let tlast_s = 5u + tpulse - 10n
set tend = "$&tend_s"
set tstop = "$&tstop_s"
set ttail = "$&ttail_s"
tran 200p $tstop 0 10n uic
let ivt = -i(vvt)
meas tran vtp_v find v(svt) when ivt=4e-6 cross=1
let margin = v(vddfar) - v(xfar.gate)

* sink current just before TM falls, the whole and the far slice's share
meas tran i_sink_a find i(vsense) at=$&tlast_s
meas tran i_far_a find i(vifar) at=$&tlast_s
meas tran i_sink_min_a min i(vsense) from=5.2u to=$&tlast_s
let i_sink_ma = i_sink_a*1e3
let i_far_ma = i_far_a*1e3
let i_sink_min_ma = i_sink_min_a*1e3
echo "i_sink_ma = $&i_sink_ma"
echo "i_far_ma = $&i_far_ma"
echo "i_sink_min_ma = $&i_sink_min_ma"

* far gate margin over threshold just before TM falls
meas tran far_margin_v find margin at=$&tlast_s
let far_on_v = far_margin_v - vtp_v
echo "far_on_v = $&far_on_v"

* release in the supply current and in the far slice's own current, each
* read as the release bench include reads it
let isup = i(vsense)
let ifar = i(vifar)
let t_fall = $tstop
meas tran t_fall when isup=10u fall=last from=$tend
meas tran i_after_max max isup from=$tend to=$tstop
meas tran i_tail_max max isup from=$ttail to=$tstop
let t_release_us = (t_fall - $tend)*1e6
if i_after_max lt 10u
  let t_release_us = 0
end
if i_tail_max ge 10u
  let t_release_us = ($tstop - $tend)*1e6
end
echo "t_release_us = $&t_release_us"
let t_far_fall = $tstop
meas tran t_far_fall when ifar=10u fall=last from=$tend
meas tran i_far_after_max max ifar from=$tend to=$tstop
meas tran i_far_tail_max max ifar from=$ttail to=$tstop
let t_release_far_us = (t_far_fall - $tend)*1e6
if i_far_after_max lt 10u
  let t_release_far_us = 0
end
if i_far_tail_max ge 10u
  let t_release_far_us = ($tstop - $tend)*1e6
end
echo "t_release_far_us = $&t_release_far_us"

* far gate falls over the run
let on = margin gt vtp_v
let npts = length(on)
let steps = on[1,npts-1] - on[0,npts-2]
let rises = steps gt 0
let gate_falls = mean(rises)*(npts-1)
echo "gate_falls = $&gate_falls"
.endc
.end
