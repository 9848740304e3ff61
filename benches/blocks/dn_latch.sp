* HAVEL dn latch block bench: latch time after a d pulse below the gate
* ---------------------------------------------------------------------------
* dn_latch.sp  dn channel latch time from a d pulse
* ---------------------------------------------------------------------------

* d pulse of the spike's shape: 0.5 ns edges, 2 ns at half height, 1 V
* below the gate on vss, so the detector sees 0.3 V or more above its vth
* at every corner. The 200 ohm stands for the attenuator's capacitors.
vdd      vdd   0     {vdd}
vpulse   d_in  0     pwl(0 0  1u 0  1.0005u -1  1.002u -1  1.0025u 0)
rsource  d_in  d     200

* vbp from the main latch's bias leg, the latch at rest
xbias    vdd 0 0 vdd q_main vbp  havel_latch

* channel under test, as dn0 (the copies of Mp2 on vdd), into its buffer
xdut     vdd 0 vbp 0 d q vdd vdd  havel_dn_latch
xbuffer  vdd 0 q flag  havel_buffer
xflop    0 flag vdd 0 0 vdd vdd flop_q  sky130_fd_sc_hd__dfrtp_1
cw_q     q     0  2f
cw_flag  flag  0  10f

.csparam vnom={vdd}
.tran 1n 12u 0 1n
.control
set num_threads=1
save d q vbp
run

* q at half supply, set to clear
let half = vnom/2
meas tran t_set when v(q)=$&half rise=1
meas tran t_clear when v(q)=$&half fall=1
let latch_us = (t_clear - t_set)*1e6
echo "latch_us = $&latch_us"
.endc
.end
