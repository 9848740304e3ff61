* ---------------------------------------------------------------------------
* havel_input_inv.spice  Input inverter from rc to rcb
* ---------------------------------------------------------------------------
.subckt havel_input_inv vdd vss rc rcb

* switching threshold 0.81 V at tt, 0.70 V at ss_cold and 0.98 V at ff_hot,
* at least 0.1 V above the rc level at which the latch sets (input_inv block
* bench, 2026-12-24, extracted). At 1.62 V and 0 C the threshold sits close to
* the nfet's vth and moves little with either device, so the pfet is 29 times
* the nfet's width. A longer nfet did not raise it at ss_cold (threshold 0.68 V
* for L of 0.5, 1 and 2 um), since vth falls as L grows.
* gm/ID table (tt), L 0.5: nfet vth_sat 0.58 V and 29 uA/um, pfet vth_sat
* 0.90 V and 9 uA/um at gm/ID 5. The pfet is on at rest, so its leakage
* does not load the supply.
XMP  rcb  rc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58
XMN  rcb  rc  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends havel_input_inv
