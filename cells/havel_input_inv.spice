* ---------------------------------------------------------------------------
* havel_input_inv.spice  Input inverter from rc to rcb
* ---------------------------------------------------------------------------
.subckt havel_input_inv vdd vss rc rcb

* switching threshold 0.77 V at tt (0.67 to 0.91 V over corners), above Mn1's
XMP  rcb  rc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN  rcb  rc  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

* estimated wire load
Cw_rcb  rcb  vss  2f

.ends havel_input_inv
