* ---------------------------------------------------------------------------
* havel_dn_att0.spice  Attenuated CR node d0 of the dn0 level
* ---------------------------------------------------------------------------
.subckt havel_dn_att0 vdd vss d0

* divider: the dn0 detector, gated from vg_dn, trips at its replica's gap
* over d0's alpha. An alpha of 0.5 or more also keeps the p-well junction
* reversed in the -6 V pulse.

* Every capacitor is a count of 2 um unit squares with its top plate on d0,
* so that each bottom plate's substrate capacitance loads a rail and not the
* node. The ratio then follows the counts at every cap corner, where the
* MIM's edge moves by more than its area.

* The units are repeated instances and carry no m: the kit's MIM takes one
* mismatch draw for each instance, scaled by that instance's own area, so
* m=N would give the whole capacitor one unit's mismatch (200 seeded AC
* runs at tt: 0.24 % sigma for m=10 against 0.07 % for ten instances).

* d0: 47 units of 2 um to vdd and 5 to vss, alpha 0.870 at tt
* and 0.864 to 0.875 over ss_cold and ff_hot (dn_att0 bench, extracted)
XCU_1   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_2   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_3   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_4   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_5   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_6   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_7   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_8   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_9   d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_10  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_11  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_12  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_13  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_14  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_15  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_16  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_17  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_18  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_19  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_20  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_21  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_22  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_23  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_24  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_25  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_26  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_27  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_28  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_29  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_30  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_31  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_32  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_33  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_34  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_35  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_36  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_37  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_38  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_39  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_40  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_41  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_42  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_43  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_44  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_45  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_46  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCU_47  d0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCL_1  d0  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCL_2  d0  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCL_3  d0  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCL_4  d0  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCL_5  d0  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* R 1000 um: about 0.5 us with the 0.5 pF of the divider
* Poly over field oxide carries no junction, so d0 can go below vss.
XR   d0  vss  vss  sky130_fd_pr__res_high_po   w=0.35  l=1000

.ends havel_dn_att0
