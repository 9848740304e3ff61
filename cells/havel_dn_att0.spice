* ---------------------------------------------------------------------------
* havel_dn_att0.spice  Attenuated CR node d0 of the dn0 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att0 vdd vss d0

* divider: alpha about 0.70 with the gate and wire loads on d0 (spike bench),
* so the dn0 detector, biased from vg_dn, sees 0.70 of the dip
* top plates on d0, so that each bottom plate's substrate capacitance
* loads a rail and not the node
XCU  d0  vdd       sky130_fd_pr__cap_mim_m3_1  w=13.6  l=13.6
XCL  d0  vss       sky130_fd_pr__cap_mim_m3_1  w=8.06  l=8.06

* R 0.93 Mohm (2860 squares): about 0.5 us with the 0.5 pF of the divider
* Poly over field oxide carries no junction, so d0 can go below vss.
XR   d0  vss  vss  sky130_fd_pr__res_high_po   w=0.35  l=1000

.ends havel_dn_att0
