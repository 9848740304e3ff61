* ---------------------------------------------------------------------------
* havel_dn_att2.spice  Attenuated CR node d2 of the dn2 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att2 vdd vss d2

* divider: alpha about 0.85. The dn2 detector has its gate on d1, so it
* sees the difference of the two nodes, about 0.27 of the dip. The high
* alpha keeps d2 below vdd in the -6 V pulse (p-well junction reversed)
* and d2 below vdd by 1 V or more when a dip near the threshold recovers.
XCU  d2  vdd       sky130_fd_pr__cap_mim_m3_1  w=14.60  l=14.60
XCL  d2  vss       sky130_fd_pr__cap_mim_m3_1  w=4.92   l=4.92

* R 0.93 Mohm, about 0.5 us with the divider
XR   d2  vss  vss  sky130_fd_pr__res_high_po   w=0.35   l=1000

.ends havel_dn_att2
