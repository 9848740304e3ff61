* ---------------------------------------------------------------------------
* havel.spice  HAVEL detector top level
* ---------------------------------------------------------------------------
.subckt havel vdd vss flag
xtimer   vdd vss rc              havel_timer
xdriver  vdd vss rc gate         havel_clamp_driver
xclamp   vdd vss gate            havel_clamp
xinv     vdd vss rc rcb          havel_input_inv
xlatch   vdd vss rc rcb q        havel_latch
xbuffer  vdd vss q flag          havel_buffer

* estimated loads of the wires between blocks, from the planned placement
* (rc about 60 um to the driver, inverter and latch, rcb and q about 15 um)
* at about 0.1 fF/um of met1 and met2
Cw_rc   rc   vss  6f
Cw_rcb  rcb  vss  2f
Cw_q    q    vss  2f

.ends havel
