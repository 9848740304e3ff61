* ---------------------------------------------------------------------------
* havel_dn_att0.spice  Attenuated CR node d0 of the dn0 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att0 vdd vss d0

* divider: alpha about 0.78 in a 2 ns dip with the p-well junction, the gate
* and the wire loads on d0 (recovery bench, tt), so the dn0 detector, gated
* from vg_dn, trips at its replica's gap over 0.78. An alpha of 0.5 or more
* also keeps the p-well junction reversed in the -6 V pulse.
* top plates on d0, so that each bottom plate's substrate capacitance
* loads a rail and not the node
XCU  d0  vdd       sky130_fd_pr__cap_mim_m3_1  w=14.83  l=14.83
XCL  d0  vss       sky130_fd_pr__cap_mim_m3_1  w=5.48  l=5.48

* R 0.93 Mohm (2860 squares): about 0.5 us with the 0.5 pF of the divider
* Poly over field oxide carries no junction, so d0 can go below vss.
XR   d0  vss  vss  sky130_fd_pr__res_high_po   w=0.35  l=1000

.ends havel_dn_att0
