* ---------------------------------------------------------------------------
* havel_dn_bias.spice  Rest level of the dn detector gates
* ---------------------------------------------------------------------------
.subckt havel_dn_bias vdd vss vbp vg

* feed: four 1/2 units of MPB in series, about 2.5 nA at tt
XMPA  m1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58
XMPB  m2   vbp  m1   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58
XMPC  m3   vbp  m2   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58
XMPD  f    vbp  m3   vdd  sky130_fd_pr__pfet_01v8  w=1    l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58

* The series nfet keeps the feed's drain junction off vg. When the supply
* reverses, that p+ drain in the n-well on vdd is forward biased, and it
* dragged vg to -0.5 V, from which the feed alone needed tens of us. Gated
* by vdd, the nfet is off while the supply is down.
XMS   vg   vdd  f    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12   as=0.12   pd=1.42    ps=1.42

* replica: 96 times the detector (8/0.15) at the same length, at about
* 3 pA/um, far below the gm/ID table's 25 1/V point (18 nA/um at L 0.15, tt),
* so vg sits about 0.43 V under vth_sat (0.20 V at tt) and moves with the
* nfet's vth. The wide gap keeps the spike shape's extra drive a small part
* of each dn threshold. Its gate, about 1 pF, also holds vg. Drawn as 24
* fingers of 32 um at the detector's length and orientation.
XMR   vg   vg   vss  vss  sky130_fd_pr__nfet_01v8  w=768  l=0.15  ad=222.72 as=222.72 pd=1536.58 ps=1536.58

.ends havel_dn_bias
