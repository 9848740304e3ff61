* HAVEL leakage bench: latch alone, set, node a held at VDD and at its trip level
* ---------------------------------------------------------------------------
* leakage.sp  Mp1 current against off-state leakage on node a
* ---------------------------------------------------------------------------

* supplies, rc at VSS, rcb high
vdd    vdd  0  {vdd}
vrcb   rcb  0  {vdd}

* latch with q free, for the trip level of node a
xfree  vdd 0 0 rcb q_free  havel_latch
vfree  xfree.a  0  0

* latch held set (q high), node a driven
xset   vdd 0 0 rcb vdd     havel_latch
vset   xset.a   0  {vdd}

.csparam vnom={vdd}
.control
set num_threads=1

* trip level
let vhalf = vnom/2
dc vfree 0 $&vnom 1m
meas dc a_trip when v(q_free)=$&vhalf fall=1
set trip = $&a_trip
let vtop = vnom + 0.002

* currents on node a, channel and drain junction of every device there
save all @m.xset.xmn1.msky130_fd_pr__nfet_01v8[id]  @m.xset.xmn1.msky130_fd_pr__nfet_01v8[ibd]
save     @m.xset.xmfb.msky130_fd_pr__pfet_01v8[id]  @m.xset.xmfb.msky130_fd_pr__pfet_01v8[ibd]
save     @m.xset.xmp1a.msky130_fd_pr__pfet_01v8[id] @m.xset.xmp1a.msky130_fd_pr__pfet_01v8[ibd]
save     @m.xset.xmp1b.msky130_fd_pr__pfet_01v8[id] @m.xset.xmp1b.msky130_fd_pr__pfet_01v8[ibd]
save     @r.xset.xrb.rbody[i]
dc vset 0 $&vtop 1m
let ip1 = abs(@m.xset.xmp1a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xset.xmp1b.msky130_fd_pr__pfet_01v8[id])
let leak = abs(@m.xset.xmn1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xset.xmn1.msky130_fd_pr__nfet_01v8[ibd])
let leak = leak + abs(@m.xset.xmfb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xset.xmfb.msky130_fd_pr__pfet_01v8[ibd])
let leak = leak + abs(@m.xset.xmp1a.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xset.xmp1b.msky130_fd_pr__pfet_01v8[ibd])
meas dc ip1_trip  find ip1  at=$trip
meas dc leak_trip find leak at=$trip
meas dc leak_top  find leak at=$&vnom
meas dc ib_bias   find @r.xset.xrb.rbody[i] at=$&vnom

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
