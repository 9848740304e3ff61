* ---------------------------------------------------------------------------
* havel_dn_att2.spice  CR nodes d2 and g2 of the dn2 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att2 vdd vss vg d2 g2

* The dn2 detector sees the difference of d2 and g2 on top of the replica
* level vg, as dn1 does, with a smaller alpha difference for its higher
* window. The high alpha of d2 keeps the p-well junction reversed in the
* -6 V pulse.

* Every capacitor is a count of 2 um unit squares with its top plate on the
* node, so that each bottom plate's substrate capacitance loads a rail and
* not the node. The ratio then follows the counts at every cap corner, where
* the MIM's edge moves by more than its area.

* The units are repeated instances and carry no m: the kit's MIM takes one
* mismatch draw for each instance, scaled by that instance's own area, so
* m=N would give the whole capacitor one unit's mismatch (200 seeded AC
* runs at tt: 0.24 % sigma for m=10 against 0.07 % for ten instances).

* ---------------------------------------------------------------------------
* d2
* ---------------------------------------------------------------------------
* d2: 42 units of 2 um to vdd and 5 to vss, alpha 0.863 at tt
* and 0.857 to 0.868 over ss_cold and ff_hot (dn_att2 bench, extracted)
XCDU_1   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_2   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_3   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_4   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_5   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_6   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_7   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_8   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_9   d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_10  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_11  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_12  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_13  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_14  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_15  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_16  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_17  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_18  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_19  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_20  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_21  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_22  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_23  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_24  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_25  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_26  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_27  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_28  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_29  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_30  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_31  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_32  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_33  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_34  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_35  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_36  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_37  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_38  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_39  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_40  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_41  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_42  d2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_1  d2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_2  d2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_3  d2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_4  d2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_5  d2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* R 320 um, about 0.15 us with the 0.5 pF: the two nodes give back about a
* third of an EFT-shaped dip within its 50 ns decay, which brings dn2's EFT
* threshold nearer its spike threshold, as the smaller alpha difference
* widens their split
XRD   d2  vss  vss  sky130_fd_pr__res_high_po   w=0.35  l=320

* ---------------------------------------------------------------------------
* g2, trimmed on the levels bench so that both shapes' thresholds sit near
* the middle of dn2's window
* ---------------------------------------------------------------------------
* g2: 33 units of 2 um to vdd and 17 to vss, alpha 0.642 at tt
* and 0.638 to 0.644 over ss_cold and ff_hot (dn_att2 bench, extracted)
* alpha of d2 less alpha of g2: 0.221 at tt and 0.219 to 0.223 over ss_cold
* and ff_hot (dn_att2 bench, extracted)
XCGU_1   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_2   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_3   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_4   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_5   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_6   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_7   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_8   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_9   g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_10  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_11  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_12  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_13  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_14  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_15  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_16  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_17  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_18  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_19  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_20  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_21  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_22  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_23  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_24  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_25  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_26  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_27  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_28  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_29  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_30  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_31  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_32  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_33  g2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_1   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_2   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_3   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_4   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_5   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_6   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_7   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_8   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_9   g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_10  g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_11  g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_12  g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_13  g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_14  g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_15  g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_16  g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_17  g2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XRG   g2  vg   vss  sky130_fd_pr__res_high_po   w=0.35  l=320

.ends havel_dn_att2
