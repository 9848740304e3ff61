* ---------------------------------------------------------------------------
* havel_clamp.spice  Rail clamp NMOS array, 1000 um
* ---------------------------------------------------------------------------
.subckt havel_clamp vdd vss gate

* 200 fingers of 5 um, drains shared in pairs (100 drain and 101 source strips)
* gm/ID table, nfet L 0.15: 75 uA/um at gm/ID 5 (tt), so a fully driven array
* sinks about 75 mA, twice the 37 to 40 mA that the +5 V pulse needs
* leakage (ioff_ch) 0.24 pA/um at tt, 23 pA/um at ff_hot
XM1  vdd  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1000 l=0.15 nf=200  ad=145 as=146.45 pd=1058 ps=1068.6

* estimated wire load of the gate bus
Cw_gate  gate  vss  20f

.ends havel_clamp
