* HAVEL latch block bench: latch time after the rc pulse of a 1 V spike
* ---------------------------------------------------------------------------
* latch.sp  Latch time from an rc pulse
* ---------------------------------------------------------------------------

* rc pulse of the 1 V spike: 0.5 ns edges, 2 ns at half height
* The 200 ohm stands for C_T, whose 2 pF is of that order at these edges.
vdd      vdd    0   {vdd}
vpulse   rc_in  0   pwl(0 0  1u 0  1.0005u 1  1.002u 1  1.0025u 0)
rsource  rc_in  rc  200

* rcb from the input inverter
xinv    vdd 0 rc rcb  havel_input_inv
cw_rc   rc   0  4f
cw_rcb  rcb  0  2f

* latch under test, loaded by the output buffer and its flop
xdut     vdd 0 rc rcb q vbp  havel_latch
xbuffer  vdd 0 q flag    havel_buffer
xflop    0 flag vdd 0 0 vdd vdd flop_q  sky130_fd_sc_hd__dfrtp_1
cw_flag  flag  0  10f

.csparam vnom={vdd}
.tran 1n 12u 0 1n
.control
set num_threads=1
save rc rcb q
run

* q at half supply, set to clear
let half = vnom/2
meas tran t_set when v(q)=$&half rise=1
meas tran t_clear when v(q)=$&half fall=1
let latch_us = (t_clear - t_set)*1e6
echo "latch_us = $&latch_us"
.endc
.end
