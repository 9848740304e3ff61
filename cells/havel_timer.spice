* ---------------------------------------------------------------------------
* havel_timer.spice  Shared CR timer of detector and clamp
* ---------------------------------------------------------------------------
.subckt havel_timer vdd vss rc

* C_T 2.05 pF: rc coupling C_T/(C_T+C_rc) above 0.9 with C_rc near 60 fF
* top plate on rc, so that the bottom plate's substrate capacitance loads vdd
XCT    rc   vdd       sky130_fd_pr__cap_mim_m3_1  w=32    l=32

* R_T 0.5 Mohm (1540 squares): R_T C_T = 1 us at tt, rc 18 mV on a 100 us ramp
* no clamp diode on rc, so that C_T keeps its charge when VDD is dragged low
XRT    rc   vss  vss  sky130_fd_pr__res_high_po   w=0.35  l=540

.ends havel_timer
