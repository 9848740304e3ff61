* ---------------------------------------------------------------------------
* havel_up_divider.spice  Capacitive attenuators of the three up nodes
* ---------------------------------------------------------------------------
.subckt havel_up_divider vdd vss vref u0 u1 u2

* Each node moves by alpha of the pin excursion on top of vref. The
* detectors trip 0.42 to 0.44 V above vref, so alpha is that gap over the
* window's centre, trimmed on the threshold search (spike and EFT shapes,
* five corners). Each node carries about 200 fF in all, of which 13 fF is
* the R's poly over the substrate and 2 fF the detector gate.

* R: 0.65 Mohm (2000 squares of res_high_po). With 200 fF the time constant
* is about 130 ns, which takes about 3 % more off the EFT's peak than off
* the spike's and so offsets the latch's need for more drive in the 2 ns
* spike. It is short enough that a 1 us ramp lifts a node by under 0.2 V.
* No junction on any node, so that a negative pulse never clips it.

* up0: alpha 0.88
XC0    u0   vdd        sky130_fd_pr__cap_mim_m3_1  w=9.81  l=9.81
XC0P   u0   vss        sky130_fd_pr__cap_mim_m3_1  w=2     l=2
XR0    u0   vref  vss  sky130_fd_pr__res_high_po   w=0.35  l=700

* up1: alpha 0.62
XC1    u1   vdd        sky130_fd_pr__cap_mim_m3_1  w=7.93  l=7.93
XC1P   u1   vss        sky130_fd_pr__cap_mim_m3_1  w=5.36  l=5.36
XR1    u1   vref  vss  sky130_fd_pr__res_high_po   w=0.35  l=700

* up2: alpha 0.43
XC2    u2   vdd        sky130_fd_pr__cap_mim_m3_1  w=6.57  l=6.57
XC2P   u2   vss        sky130_fd_pr__cap_mim_m3_1  w=7     l=7
XR2    u2   vref  vss  sky130_fd_pr__res_high_po   w=0.35  l=700

.ends havel_up_divider
