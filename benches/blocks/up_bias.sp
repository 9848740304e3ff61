* HAVEL up bias block bench: vref and sg back at rest after a supply reversal
* ---------------------------------------------------------------------------
* up_bias.sp  Return of the up bias nodes after a supply reversal
* ---------------------------------------------------------------------------

* the pins' supply in the -6 V pulse, as the recovery bench gives it at tt:
* -1.42 V at the lowest, below vss for 62 ns, back within 0.3 us (the return
* scaled to the corner's supply)
vdd  vdd  0  pwl(0 {vdd}  1u {vdd}  1.001u -1.34  1.002u -1.41  1.02u -1.04  1.05u -0.48
+                1.07u 0.23  1.1u {0.32*vdd}  1.15u {0.82*vdd}  1.2u {0.93*vdd}
+                1.3u {0.99*vdd}  1.5u {vdd})

* vbp from the main latch's leg, dragged by the reversal as well
xlatch   vdd 0 0 vdd latch_q vbp  havel_latch
cw_vbp   vbp  0  8f

* block under test, with the up nodes on vref and the three channels on sg
xdut      vdd 0 vbp vref sg       havel_up_bias
xdivider  vdd 0 vref u0 u1 u2     havel_up_divider
xchannel0 vdd 0 vbp sg u0 q0      havel_up_channel
xchannel1 vdd 0 vbp sg u1 q1      havel_up_channel
xchannel2 vdd 0 vbp sg u2 q2      havel_up_channel
cw_sg    sg    0  5f
cw_vref  vref  0  2f
cw_u0    u0    0  2f
cw_u1    u1    0  2f
cw_u2    u2    0  2f

.tran 5n 12u 0 5n
.control
set num_threads=1
save vdd vref sg
run

* Each node is back once it stays within 10 mV of its level before the
* reversal. A node still outside the band at the end reads 100 us.
meas tran vref_v find v(vref) at=0.99u
meas tran sg_rest find v(sg) at=0.99u
let vref_off = abs(v(vref) - vref_v)
let sg_off = abs(v(sg) - sg_rest)
meas tran t_vref when vref_off=0.01 cross=last
meas tran t_sg when sg_off=0.01 cross=last
let back_us = (max(t_vref, t_sg) - 1u)*1e6
if vref_off[length(vref_off) - 1] > 0.01 | sg_off[length(sg_off) - 1] > 0.01
  let back_us = 100
end
echo "vref_v = $&vref_v"
echo "back_us = $&back_us"
.endc
.end
