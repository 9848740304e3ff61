* ---------------------------------------------------------------------------
* havel_clamp_driver.spice  Two-stage driver from rc to the clamp gate
* ---------------------------------------------------------------------------
.subckt havel_clamp_driver vdd vss rc gate

* first stage: threshold 0.76 V at 1.8 V and 1.01 V at 2.8 V (tt)
* gm/ID table (tt): nfet L 0.5 vth_sat 0.58 V, 29 uA/um at gm/ID 5; pfet
* L 0.15 20 uA/um at gm/ID 5. Five times the nfet width against the pfet
* brings the threshold down near Mn1's, but above it.
* The short pfet keeps x1 at vdd from a supply of 0.3 V up, so that the clamp
* gate is held low through a slow power-up; the 2/0.5 nfet sets the threshold.
XMP1  x1    rc  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMN1  x1    rc  vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58

* second stage: a weak pull-up slews the array gate (about 1.6 pF) slowly
* gm/ID table (tt), L 0.15: pfet 20 uA/um, nfet 75 uA/um at gm/ID 5; at equal
* gm/ID the pull-down is fifteen times as strong as the pull-up
* A stronger pull-up made the clamp loop ring in the 50 ohm fixture and
* crowbar the pin after a 1 V spike; the 4 um pull-down releases it fast.
XMP2  gate  x1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN2  gate  x1  vss  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* gate coupling capacitor, about 1 pF of MIM from vdd to the gate
* With the array gate's 1.6 pF it lifts the gate by about 0.4 of a fast pin
* edge, so the array conducts within the 1 ns rise of the +5 V pulse (pin
* peak 3.3 V instead of 4.3 V at tt), and as a derivative path it damps the
* clamp loop. By the same divider a 150 mV step lifts the gate by about 55 mV
* (estimate), which the 4 um pull-down removes.
XCG   gate  vdd       sky130_fd_pr__cap_mim_m3_1  w=22  l=22

.ends havel_clamp_driver
