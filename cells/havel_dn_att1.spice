* ---------------------------------------------------------------------------
* havel_dn_att1.spice  CR nodes d1 and g1 of the dn1 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att1 vdd vss vg d1 g1

* The dn1 detector has its source and body on d1 and its gate on g1, so it
* sees vg + (alpha_d - alpha_g) x dip against its vth. g1 rests on the
* replica level vg through its R, so the threshold is the replica's gap over
* the alpha difference and carries no vth spread. Both nodes have the same
* R and about the same 0.5 pF, so their time constants match.

* d1: alpha about 0.58 in a 2 ns dip with the p-well junction and the
* detector's loads (recovery bench, tt), at least 0.5 for the p-well
* top plates on the node, so that each bottom plate's substrate capacitance
* loads a rail and not the node
XCDU  d1  vdd       sky130_fd_pr__cap_mim_m3_1  w=12.7   l=12.7
XCDL  d1  vss       sky130_fd_pr__cap_mim_m3_1  w=9.43   l=9.43

* R 0.50 Mohm (1540 squares), about 0.25 us with the 0.5 pF of the divider,
* so the node is back at rest well within a 10 us burst period.
* Poly over field oxide carries no junction, so d1 can go below vss.
XRD   d1  vss  vss  sky130_fd_pr__res_high_po   w=0.35   l=540

* g1: alpha about 0.21 (0.38 below d1's), carrying only MIM plates, poly and
* the detector's gate; the difference sets dn1's window with the gap
XCGU  g1  vdd       sky130_fd_pr__cap_mim_m3_1  w=7.04   l=7.04
XCGL  g1  vss       sky130_fd_pr__cap_mim_m3_1  w=14.14  l=14.14
XRG   g1  vg   vss  sky130_fd_pr__res_high_po   w=0.35   l=540

.ends havel_dn_att1
