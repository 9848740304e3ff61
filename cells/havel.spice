* ---------------------------------------------------------------------------
* havel.spice  HAVEL detector and level converter, top level
* ---------------------------------------------------------------------------
.subckt havel vdd vss flag up0 up1 up2 dn0 dn1 dn2

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
xtimer   vdd vss rc              havel_timer
xdriver  vdd vss rc gate         havel_clamp_driver
xclamp   vdd vss gate            havel_clamp
xinv     vdd vss rc rcb          havel_input_inv
xlatch   vdd vss rc rcb q vbp    havel_latch
xbuffer  vdd vss q flag          havel_buffer

* estimated loads of the wires between blocks, from the planned placement
* (rc about 60 um to the driver, inverter and latch, rcb and q about 15 um)
* at about 0.1 fF/um of met1 and met2
Cw_rc   rc   vss  6f
Cw_rcb  rcb  vss  2f
Cw_q    q    vss  2f

* ---------------------------------------------------------------------------
* Level converter: up channels
* ---------------------------------------------------------------------------
xbuf_up0  vdd vss vss up0  havel_buffer
xbuf_up1  vdd vss vss up1  havel_buffer
xbuf_up2  vdd vss vss up2  havel_buffer

* ---------------------------------------------------------------------------
* Level converter: dn channels
* ---------------------------------------------------------------------------
xbuf_dn0  vdd vss vss dn0  havel_buffer
xbuf_dn1  vdd vss vss dn1  havel_buffer
xbuf_dn2  vdd vss vss dn2  havel_buffer

.ends havel
