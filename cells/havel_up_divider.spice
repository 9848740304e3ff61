* ---------------------------------------------------------------------------
* havel_up_divider.spice  Capacitive attenuators of the three up nodes
* ---------------------------------------------------------------------------
.subckt havel_up_divider vdd vss vref u0 u1 u2

* Each node moves by alpha of the pin excursion on top of vref. The
* detectors trip 0.42 to 0.44 V above vref, so alpha is that gap over the
* window's centre, trimmed on the threshold search (spike and EFT shapes,
* five corners). Each node carries 205 to 225 fF in all, of which about
* 17 fF is the R's poly, the detector's gate and the wires.

* Every capacitor is a count of 2 um unit squares, so alpha follows the
* counts at every cap corner, where the MIM's edge moves by more than its
* area. The unit is the smallest capacitor of the attenuators, up0's to vss.

* The units are repeated instances and carry no m: the kit's MIM takes one
* mismatch draw for each instance, scaled by that instance's own area, so
* m=N would give the whole capacitor one unit's mismatch (200 seeded AC
* runs at tt: 0.24 % sigma for m=10 against 0.07 % for ten instances).

* R: 700 um of res_high_po. With the node's capacitance the time constant
* is about 130 ns, which takes about 3 % more off the EFT's peak than off
* the spike's and so offsets the latch's need for more drive in the 2 ns
* spike. It is short enough that a 1 us ramp lifts a node by under 0.2 V.
* No junction on any node, so that a negative pulse never clips it.

* ---------------------------------------------------------------------------
* up0
* ---------------------------------------------------------------------------
* up0: 20 units of 2 um to vdd and 1 to vss, alpha 0.879 at tt
* and 0.865 to 0.890 over ss_cold and ff_hot (up_divider bench, extracted)
XC0U_1   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_2   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_3   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_4   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_5   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_6   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_7   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_8   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_9   u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_10  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_11  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_12  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_13  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_14  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_15  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_16  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_17  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_18  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_19  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0U_20  u0  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC0L_1  u0  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XR0    u0   vref  vss  sky130_fd_pr__res_high_po   w=0.35  l=700

* ---------------------------------------------------------------------------
* up1
* ---------------------------------------------------------------------------
* up1: 13 units of 2 um to vdd and 6 to vss, alpha 0.628 at tt
* and 0.618 to 0.636 over ss_cold and ff_hot (up_divider bench, extracted)
XC1U_1   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_2   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_3   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_4   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_5   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_6   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_7   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_8   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_9   u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_10  u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_11  u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_12  u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1U_13  u1  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1L_1  u1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1L_2  u1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1L_3  u1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1L_4  u1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1L_5  u1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC1L_6  u1  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XR1    u1   vref  vss  sky130_fd_pr__res_high_po   w=0.35  l=700

* ---------------------------------------------------------------------------
* up2
* ---------------------------------------------------------------------------
* up2: 9 units of 2 um to vdd and 10 to vss, alpha 0.436 at tt
* and 0.429 to 0.441 over ss_cold and ff_hot (up_divider bench, extracted)
XC2U_1  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2U_2  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2U_3  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2U_4  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2U_5  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2U_6  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2U_7  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2U_8  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2U_9  u2  vdd  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_1   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_2   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_3   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_4   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_5   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_6   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_7   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_8   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_9   u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XC2L_10  u2  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XR2    u2   vref  vss  sky130_fd_pr__res_high_po   w=0.35  l=700

.ends havel_up_divider
