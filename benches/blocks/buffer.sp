* HAVEL output buffer block bench: delay from q to flag
* ---------------------------------------------------------------------------
* buffer.sp  Output buffer delay into the capture flop
* ---------------------------------------------------------------------------

* q set edge as the latch gives it: about 0.3 ns from 10 to 90 %, through
* 3 kohm, near Mp2's on-resistance at half supply (tt)
vdd      vdd   0  {vdd}
vedge    q_in  0  pwl(0 0  10n 0  10.4n {vdd})
rsource  q_in  q  3k

* buffer under test, into the flop's D pin and its wire
xdut     vdd 0 q flag  havel_buffer
xflop    0 flag vdd 0 0 vdd vdd flop_q  sky130_fd_sc_hd__dfrtp_1
cw_flag  flag  0  10f

.csparam vnom={vdd}
.tran 2p 20n 0 2p
.control
set num_threads=1
save q flag
run

* Only the set edge is timed. q clears over some hundreds of nanoseconds as
* node a charges, so a delay on that edge would read the slope, not the buffer.
let half = vnom/2
meas tran t_q when v(q)=$&half rise=1
meas tran t_flag when v(flag)=$&half rise=1
let delay_ns = (t_flag - t_q)*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
