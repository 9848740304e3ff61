* ---------------------------------------------------------------------------
* havel_dn_att1.spice  CR nodes d1 and g1 of the dn1 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att1 vdd vss vg d1 g1

* The dn1 detector has its source and body on d1 and its gate on g1, so it
* sees vg + (alpha_d - alpha_g) x dip against its vth. g1 rests on the
* replica level vg through its R, so the threshold is the replica's gap over
* the alpha difference and carries no vth spread. Both nodes have the same
* R and about the same 0.5 pF, so their time constants match.

* Every capacitor is a count of 2 um unit squares with its top plate on the
* node, so that each bottom plate's substrate capacitance loads a rail and
* not the node. The ratio then follows the counts at every cap corner, where
* the MIM's edge moves by more than its area.

* The units are repeated instances and carry no m: the kit's MIM takes one
* mismatch draw for each instance, scaled by that instance's own area, so
* m=N would give the whole capacitor one unit's mismatch (200 seeded AC
* runs at tt: 0.24 % sigma for m=10 against 0.07 % for ten instances).

* ---------------------------------------------------------------------------
* d1, alpha at least 0.5 for the p-well
* ---------------------------------------------------------------------------
* d1: 34 units of 2 um to vdd and 18 to vss, alpha 0.639 at tt
* and 0.635 to 0.642 over ss_cold and ff_hot (dn_att1 bench, extracted)
XCDU_1   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_2   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_3   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_4   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_5   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_6   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_7   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_8   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_9   d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_10  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_11  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_12  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_13  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_14  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_15  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_16  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_17  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_18  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_19  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_20  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_21  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_22  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_23  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_24  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_25  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_26  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_27  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_28  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_29  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_30  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_31  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_32  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_33  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDU_34  d1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_1   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_2   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_3   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_4   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_5   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_6   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_7   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_8   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_9   d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_10  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_11  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_12  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_13  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_14  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_15  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_16  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_17  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCDL_18  d1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* R 540 um, about 0.25 us with the 0.5 pF of the divider, so the node is
* back at rest well within a 10 us burst period.
* Poly over field oxide carries no junction, so d1 can go below vss.
XRD   d1  vss  vss  sky130_fd_pr__res_high_po   w=0.35   l=540

* ---------------------------------------------------------------------------
* g1, carrying only MIM plates, poly and the detector's gate
* ---------------------------------------------------------------------------
* g1: 10 units of 2 um to vdd and 41 to vss, alpha 0.198 at tt and
* 0.197 to 0.198 over ss_cold and ff_hot (dn_att1 bench, extracted)
* alpha of d1 less alpha of g1: 0.441 at tt and 0.437 to 0.444 over ss_cold
* and ff_hot (dn_att1 bench, extracted). One unit moved from vdd to vss
* after the drawn dn latch and the drawn well's junction raised dn1's spike
* threshold at ss_cold to 1.285 V, 15 mV under its window's top.
XCGU_1   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_2   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_3   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_4   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_5   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_6   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_7   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_8   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_9   g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGU_10  g1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_1   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_2   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_3   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_4   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_5   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_6   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_7   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_8   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_9   g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_10  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_11  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_12  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_13  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_14  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_15  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_16  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_17  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_18  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_19  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_20  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_21  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_22  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_23  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_24  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_25  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_26  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_27  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_28  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_29  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_30  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_31  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_32  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_33  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_34  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_35  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_36  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_37  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_38  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_39  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_40  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCGL_41  g1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XRG   g1  vg   vss  sky130_fd_pr__res_high_po   w=0.35   l=540

.ends havel_dn_att1
