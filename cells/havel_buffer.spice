* ---------------------------------------------------------------------------
* havel_buffer.spice  Output buffer from q to flag
* ---------------------------------------------------------------------------
.subckt havel_buffer vdd vss q flag

* first stage: threshold 0.88 V at tt, 0.99 V at fs, far below q's high level
* gm/ID table (tt), L 0.15: nfet 75 uA/um, pfet 20 uA/um at gm/ID 5; the
* pfet is twice as wide, so the threshold sits just below mid-supply
XMP1  qb    q   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN1  qb    q   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* second stage: drives a flop D pin and 10 fF of wire in under 1 ns
XMP2  flag  qb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
XMN2  flag  qb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

.ends havel_buffer
