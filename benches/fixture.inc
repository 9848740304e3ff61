* ---------------------------------------------------------------------------
* fixture.inc  50 ohm stress fixture shared by the HAVEL benches
* ---------------------------------------------------------------------------
* Each deck defines vstress_vdd (stress_vdd to supply_dc) and vstress_vss
* (stress_vss to 0). Only the IP sits on the vdd and vss pins.

.include $ROOT/cells/havel.spice

* supply and source impedance
vsupply      supply_dc   0     {vdd}
rsource_vdd  stress_vdd  vdd   50
rsource_vss  stress_vss  vss   50

* time-step control: ngspice's default trtol of 7 let the 5 ns steps pass over
* the 1 ns edge of the +5 V pulse and the clamp loop's 3 ns ringing (pin peak
* read 3.0 V where 20 ps steps give 4.3 V, expo_pos at tt); with trtol=1 and
* reltol=1e-4 the figures agree with 20 ps steps within 0.01 V
.options trtol=1 reltol=1e-4

* device under test
xdut  vdd vss flag up0 up1 up2 dn0 dn1 dn2  havel

* p-well junctions of the dn detectors, anode d0 to d2 and cathode the deep
* n-well on vdd. The drawn p-well of havel_dn_latch is 12.90 um2 with
* 21.12 um of edge, which gives 12.55 fF at zero bias with the kit's pw2dn
* figures at tt (0.382 fF/um2, 0.361 fF/um). Magic extracts no junction for
* an isolated p-well, only a linear 0.12 fF/um2 from the well to the deep
* n-well (1.55 fF in the cell's extraction), so each element here carries
* the other 11.0 fF (layout/pwell_figures.py prints these figures). It
* remains an estimate of that junction.
* The kit's diode_pw2dn stalls the idle run (its 0.9 nohm series
* resistance), so each element is the p+ drain of an off pfet_01v8 in an
* n-well on vdd (0.738 fF/um2, 0.099 fF/um at tt). At 1.8 V of reverse bias
* it and the extracted part give 8.98 fF against the kit diode's 8.46 fF.
* The elements sit on the top level's labelled nets, outside every cell, so
* LVS and a later extraction of the macro keep them.
xpw_d0  xdut.d0  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=4.59  as=0  pd=76.4  ps=0
xpw_d1  xdut.d1  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=4.59  as=0  pd=76.4  ps=0
xpw_d2  xdut.d2  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=4.59  as=0  pd=76.4  ps=0

* flag load: synchroniser input and wire, on the clean digital supply
* The fixture names the kit's flop and includes no netlist for it, because
* signoff supplies the kit's cells and drops a deck's own copies.
vdigital  digital_vdd  0  {vdd}
xload_ff  0 flag digital_vdd 0 0 digital_vdd digital_vdd load_q  sky130_fd_sc_hd__dfrtp_1
cwire     flag  0  10f

* code bit loads: the D pin of the capture's dfrtp_1 as its capacitance in
* the kit's Liberty (tt, 1.8 V: 1.98 fF) and 10 fF of wire. Six more flops
* took about a third of each bench's simulation time (spike deck at tt).
cpin_up0   up0  0  1.98f
cpin_up1   up1  0  1.98f
cpin_up2   up2  0  1.98f
cpin_dn0   dn0  0  1.98f
cpin_dn1   dn1  0  1.98f
cpin_dn2   dn2  0  1.98f
cwire_up0  up0  0  10f
cwire_up1  up1  0  10f
cwire_up2  up2  0  10f
cwire_dn0  dn0  0  10f
cwire_dn1  dn1  0  10f
cwire_dn2  dn2  0  10f
