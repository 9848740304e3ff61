* ---------------------------------------------------------------------------
* havel_dn_att1.spice  Attenuated CR node d1 of the dn1 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att1 vdd vss d1

* divider: alpha about 0.58; the dn1 detector's gate sits on vss, so it
* turns on near a dip of 1.1 V. d1 is also the gate of the dn2 detector.
XCU  d1  vdd       sky130_fd_pr__cap_mim_m3_1  w=12.35  l=12.35
XCL  d1  vss       sky130_fd_pr__cap_mim_m3_1  w=9.87   l=9.87

* R 0.93 Mohm, about 0.5 us with the divider
XR   d1  vss  vss  sky130_fd_pr__res_high_po   w=0.35   l=1000

.ends havel_dn_att1
