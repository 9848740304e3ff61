* HAVEL leakage bench: latch copies read by the sources on their pins and named nets
* ---------------------------------------------------------------------------
* leakage.sp  Mp1 current against off-state leakage on node a
* ---------------------------------------------------------------------------

* shared sources: rc at VSS, rcb high, q held high
vdd    vdd     0  {vdd}
vrcb   rcb     0  {vdd}
vq     q_held  0  {vdd}

* trip level, node a swept with q free
xfree  vdd  0 0 rcb q_free vbp_free  havel_latch
vfree  xfree.a  0  0

* bias current, the supply pin of a copy with node a and q at vdd
vdd_bias  vdd_bias  0  {vdd}
xbias     vdd_bias  0 0 rcb q_held vbp_bias  havel_latch
vbias_a   xbias.a   0  {vdd}

* Mp1 current, node a driven and vbp free
xon    vdd  0 0 rcb q_held vbp_on  havel_latch
von_a  xon.a  a_level  0

* Off-state current, node a driven and Mp1 held off by vbp at vdd. The
* copy's own supply pin carries every current that reaches node a from the
* pfet side, so the nfet side is the pin current less node a's current.
vdd_off   vdd_off   0  {vdd}
xoff      vdd_off   0 0 rcb q_held vbp_off  havel_latch
voff_a    xoff.a    a_level  0
voff_vbp  vbp_off   0  {vdd}

vlevel  a_level  0  0

.csparam vnom={vdd}
.control
set num_threads=1

* trip level
let vhalf = vnom/2
dc vfree 0 $&vnom 1m
meas dc a_trip when v(q_free)=$&vhalf fall=1
set trip = $&a_trip
let vtop = vnom + 0.002

* currents out of node a, and the pfet side's supply current
* The two sides are summed as magnitudes, because they oppose each other in
* node a's current and cancel by about half at the trip level.
dc vlevel 0 $&vtop 1m
let ip1 = i(von_a)
let from_pfets = -i(vdd_off)
let to_nfets = from_pfets - i(voff_a)
let leak = abs(from_pfets) + abs(to_nfets)
let ib = -i(vdd_bias)
meas dc ip1_trip  find ip1  at=$trip
meas dc leak_trip find leak at=$trip
meas dc leak_top  find leak at=$&vnom
meas dc ib_bias   find ib   at=$&vnom

* figures
let ratio_trip = ip1_trip/leak_trip
let ratio_top = ip1_trip/leak_top
let leak_ratio = ratio_trip
if ratio_top < ratio_trip
  let leak_ratio = ratio_top
end
let ib_na = ib_bias*1e9
let ip1_na = ip1_trip*1e9
echo "leak_ratio = $&leak_ratio"
echo "ib_na = $&ib_na"
echo "ip1_na = $&ip1_na"
.endc
.end
