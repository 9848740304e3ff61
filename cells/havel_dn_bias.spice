* ---------------------------------------------------------------------------
* havel_dn_bias.spice  Gate bias of the dn0 detector
* ---------------------------------------------------------------------------
.subckt havel_dn_bias vdd vss vbp vg

* feed: two 1/2 units of MPB in series, about 5 nA at tt
XMPA  m    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58
XMPB  vg   vbp  m    vdd  sky130_fd_pr__pfet_01v8  w=1    l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58

* replica: sixteen times the dn0 detector (8/0.15) at the same length, so the
* detector rests near 1/16 of the feed (0.7 nA at tt with its larger Vds, a
* fifteenth of I_P1) and its threshold moves with the nfet's vth. gm/ID table,
* nfet L 0.15 (tt): 0.04 nA/um lies in weak inversion (2.3e-10 A/um at
* Vgs 0.3 V), so vg sits 0.35 V under vth_sat (0.63 V).
XMR   vg   vg   vss  vss  sky130_fd_pr__nfet_01v8  w=128  l=0.15  ad=37.12  as=37.12  pd=256.58  ps=256.58

* holds vg on vss through a dip, against the feed's drain and the gates
XCG   vg   vss       sky130_fd_pr__cap_mim_m3_1  w=7    l=7

.ends havel_dn_bias
