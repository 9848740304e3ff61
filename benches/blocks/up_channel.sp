* HAVEL up channel block bench: latch time after a detector pulse
* ---------------------------------------------------------------------------
* up_channel.sp  Latch time of one up channel
* ---------------------------------------------------------------------------

* bias from the main latch's leg and the up bias block
vdd      vdd  0  {vdd}
xlatch   vdd 0 0 vdd latch_q vbp  havel_latch
xbias    vdd 0 vbp vref sg        havel_up_bias
cw_vbp   vbp   0  8f
cw_sg    sg    0  5f

* u1 of the divider, with 1 V on top of its rest level for the spike's 2 ns
* The source stands for the coupling capacitor, so u1 follows it exactly.
xdivider vdd 0 vref u0 u1 u2   havel_up_divider
vpulse   u1_in  u1  pwl(0 0  1u 0  1.0005u 1  1.002u 1  1.0025u 0)
xdut     vdd 0 vbp sg u1_in q  havel_up_channel
cw_u     u1_in  0  2f

* output buffer and its flop
xbuffer  vdd 0 q bit  havel_buffer
xflop    0 bit vdd 0 0 vdd vdd flop_q  sky130_fd_sc_hd__dfrtp_1
cw_q     q    0  1.5f
cw_bit   bit  0  10f

.csparam vnom={vdd}
.tran 1n 12u 0 1n
.control
set num_threads=1
save q bit vref sg
run

* q at half supply, set to clear
let half = vnom/2
meas tran t_set when v(q)=$&half rise=1
meas tran t_clear when v(q)=$&half fall=1
let latch_us = (t_clear - t_set)*1e6
echo "latch_us = $&latch_us"
.endc
.end
