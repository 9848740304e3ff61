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
xup_bias  vdd vss vbp vref_up sg_up             havel_up_bias
xup_div   vdd vss vref_up u0 u1 u2              havel_up_divider
xup_ch0   vdd vss vbp sg_up u0 q_up0            havel_up_channel
xup_ch1   vdd vss vbp sg_up u1 q_up1            havel_up_channel
xup_ch2   vdd vss vbp sg_up u2 q_up2            havel_up_channel
xbuf_up0  vdd vss q_up0 up0  havel_buffer
xbuf_up1  vdd vss q_up1 up1  havel_buffer
xbuf_up2  vdd vss q_up2 up2  havel_buffer

* estimated loads of the wires between blocks, from a placement of the up
* block beside the latch (vbp about 80 um, sg_up 50 um along the three
* channels, u0 to u2 and vref_up about 20 um, q_up0 to q_up2 15 um)
Cw_vbp_up   vbp      vss  8f
Cw_sg_up    sg_up    vss  5f
Cw_vref_up  vref_up  vss  2f
Cw_u0       u0       vss  2f
Cw_u1       u1       vss  2f
Cw_u2       u2       vss  2f
Cw_q_up0    q_up0    vss  1.5f
Cw_q_up1    q_up1    vss  1.5f
Cw_q_up2    q_up2    vss  1.5f

* ---------------------------------------------------------------------------
* Level converter: dn channels
* ---------------------------------------------------------------------------

* CR nodes, below vss in a dip: d0 to d2 carry the detectors' sources, g1
* and g2 the gates of dn1 and dn2, resting on vg_dn
xatt_dn0  vdd vss d0                      havel_dn_att0
xatt_dn1  vdd vss vg_dn d1 g1             havel_dn_att1
xatt_dn2  vdd vss vg_dn d2 g2             havel_dn_att2

* gate rest level from the main bias leg
xbias_dn  vdd vss vbp vg_dn               havel_dn_bias

* channels: each holds every bit below it (unused copies on vdd)
xlat_dn0  vdd vss vbp vg_dn d0 q_dn0 vdd   vdd    havel_dn_latch
xlat_dn1  vdd vss vbp g1    d1 q_dn1 q_dn0 vdd    havel_dn_latch
xlat_dn2  vdd vss vbp g2    d2 q_dn2 q_dn1 q_dn0  havel_dn_latch

xbuf_dn0  vdd vss q_dn0 dn0  havel_buffer
xbuf_dn1  vdd vss q_dn1 dn1  havel_buffer
xbuf_dn2  vdd vss q_dn2 dn2  havel_buffer

* estimated wire loads: the dn block about 100 um from the main latch (vbp),
* d0 to d2, g1, g2 and vg_dn about 30 um, q_dn0 to q_dn2 about 15 um to the
* buffers
Cw_vbp_dn  vbp    vss  10f
Cw_d0      d0     vss  3f
Cw_d1      d1     vss  3f
Cw_d2      d2     vss  3f
Cw_g1      g1     vss  3f
Cw_g2      g2     vss  3f
Cw_vg_dn   vg_dn  vss  3f
Cw_q_dn0   q_dn0  vss  2f
Cw_q_dn1   q_dn1  vss  2f
Cw_q_dn2   q_dn2  vss  2f

.ends havel
