* ---------------------------------------------------------------------------
* havel_input_inv.spice  Input inverter from rc to rcb
* ---------------------------------------------------------------------------
.subckt havel_input_inv vdd vss rc rcb

* switching threshold 0.77 V at tt (0.67 to 0.91 V over corners), above Mn1's
* gm/ID table (tt), L 0.5: nfet vth_sat 0.58 V and 29 uA/um, pfet vth_sat
* 0.90 V and 9 uA/um at gm/ID 5; the pfet is ten times wider, which sets the
* threshold about 0.2 V above the nfet's vth. L = 0.5 keeps pfet leakage
* (ioff_ch) near 0.03 fA/um at tt, against 0.3 nA/um at L = 0.15
XMP  rcb  rc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN  rcb  rc  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends havel_input_inv
