* ---------------------------------------------------------------------------
* havel_dn_att2.spice  CR nodes d2 and g2 of the dn2 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att2 vdd vss vg d2 g2

* The dn2 detector sees the difference of d2 and g2 on top of the replica
* level vg, as dn1 does, with a smaller alpha difference for its higher
* window. The high alpha of d2 keeps the p-well junction reversed in the
* -6 V pulse.

* d2: alpha about 0.87 in a 2 ns dip with the p-well junction and the
* detector's loads (recovery bench, tt)
XCDU  d2  vdd       sky130_fd_pr__cap_mim_m3_1  w=14.60  l=14.60
XCDL  d2  vss       sky130_fd_pr__cap_mim_m3_1  w=4.92   l=4.92
* R 0.30 Mohm (910 squares), about 0.15 us with the 0.5 pF: the two nodes
* give back about a third of an EFT-shaped dip within its 50 ns decay, which
* brings dn2's EFT threshold nearer its spike threshold, as the smaller alpha
* difference widens their split
XRD   d2  vss  vss  sky130_fd_pr__res_high_po   w=0.35   l=320

* g2: alpha about 0.65 (0.22 below d2's), trimmed on the levels bench so
* that both shapes' thresholds sit near the middle of dn2's window
XCGU  g2  vdd       sky130_fd_pr__cap_mim_m3_1  w=12.90  l=12.90
XCGL  g2  vss       sky130_fd_pr__cap_mim_m3_1  w=9.15   l=9.15
XRG   g2  vg   vss  sky130_fd_pr__res_high_po   w=0.35   l=320

.ends havel_dn_att2
