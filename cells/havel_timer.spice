* ---------------------------------------------------------------------------
* havel_timer.spice  Shared CR timer of detector and clamp
* ---------------------------------------------------------------------------
.subckt havel_timer vdd vss rc

* C_T 2.05 pF: rc coupling C_T/(C_T+C_rc) above 0.9 with C_rc near 60 fF
* top plate on rc, so that the bottom plate's substrate capacitance loads vdd
XCT    rc   vdd       sky130_fd_pr__cap_mim_m3_1  w=32    l=32

* R_T 0.42 Mohm (1290 squares): with C_T, its fringe and rc's loads the time
* constant is 1.04 us at tt (0.84 to 1.26 us over corners, timer block bench,
* extracted); a 100 us ramp lifts rc by about 19 mV (estimate, tau dV/dt)
* no clamp diode on rc, so that C_T keeps its charge when VDD is dragged low
XRT    rc   vss  vss  sky130_fd_pr__res_high_po   w=0.35  l=450

.ends havel_timer
