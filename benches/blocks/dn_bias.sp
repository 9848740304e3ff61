* HAVEL dn bias block bench: vg back at rest after a supply reversal
* ---------------------------------------------------------------------------
* dn_bias.sp  Return of the dn gate level after a supply reversal
* ---------------------------------------------------------------------------

* the pins' supply in the -6 V pulse, as in the up bias bench
vdd  vdd  0  pwl(0 {vdd}  1u {vdd}  1.001u -1.34  1.002u -1.41  1.02u -1.04  1.05u -0.48
+                1.07u 0.23  1.1u {0.32*vdd}  1.15u {0.82*vdd}  1.2u {0.93*vdd}
+                1.3u {0.99*vdd}  1.5u {vdd})

* vbp from the main latch's leg, dragged by the reversal as well
xlatch   vdd 0 0 vdd latch_q vbp  havel_latch
cw_vbp   vbp  0  10f

* block under test, with the g nodes that rest on vg and the three latches
xdut      vdd 0 vbp vg              havel_dn_bias
xatt0     vdd 0 d0                  havel_dn_att0
xatt1     vdd 0 vg d1 g1            havel_dn_att1
xatt2     vdd 0 vg d2 g2            havel_dn_att2
xlatch0   vdd 0 vbp vg d0 q0 vdd vdd  havel_dn_latch
xlatch1   vdd 0 vbp g1 d1 q1 q0 vdd   havel_dn_latch
xlatch2   vdd 0 vbp g2 d2 q2 q1 q0    havel_dn_latch
cw_vg    vg   0  3f
cw_g1    g1   0  3f
cw_g2    g2   0  3f
cw_d0    d0   0  3f
cw_d1    d1   0  3f
cw_d2    d2   0  3f

.tran 5n 12u 0 5n
.control
set num_threads=1
save vdd vg
run

* back once it stays within 10 mV of its level before the reversal, 100 us
* if still outside the band at the end
meas tran vg_v find v(vg) at=0.99u
let vg_off = abs(v(vg) - vg_v)
meas tran t_vg when vg_off=0.01 cross=last
let back_us = (t_vg - 1u)*1e6
if vg_off[length(vg_off) - 1] > 0.01
  let back_us = 100
end
echo "vg_v = $&vg_v"
echo "back_us = $&back_us"
.endc
.end
