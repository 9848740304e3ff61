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
* n-well on vdd. An estimate until the drawn wells replace it: one isolated
* p-well of 6 um square (36 um2, 24 um of edge) for each detector, about
* 23 fF at zero bias with the kit's pw2dn figures (0.38 fF/um2, 0.37 fF/um).
* The kit's diode_pw2dn stalls the idle run (its 0.9 nohm series
* resistance), so each junction is the p+ drain of an off pfet_01v8 in an
* n-well on vdd, sized to the same zero-bias area and edge capacitance
* (0.74 fF/um2, 0.099 fF/um at tt). The design review (case 32) found that
* Magic makes a p-well junction only under its photodiode layer, so a drawn
* cell would extract none. These elements sit on the top level's labelled
* nets, outside every cell, so LVS and a later extraction of the macro keep
* them.
xpw_d0  xdut.d0  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=18.6  as=0  pd=91  ps=0
xpw_d1  xdut.d1  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=18.6  as=0  pd=91  ps=0
xpw_d2  xdut.d2  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=18.6  as=0  pd=91  ps=0

* flag load: synchroniser input and wire, on the clean digital supply
* The fixture names the kit's flop and includes no netlist for it, because
* signoff supplies the kit's cells and drops a deck's own copies.
vdigital  digital_vdd  0  {vdd}
xload_ff  0 flag digital_vdd 0 0 digital_vdd digital_vdd load_q  sky130_fd_sc_hd__dfrtp_1
cwire     flag  0  10f

* code bit loads, each as the flag's
xload_up0  0 up0 digital_vdd 0 0 digital_vdd digital_vdd load_up0  sky130_fd_sc_hd__dfrtp_1
xload_up1  0 up1 digital_vdd 0 0 digital_vdd digital_vdd load_up1  sky130_fd_sc_hd__dfrtp_1
xload_up2  0 up2 digital_vdd 0 0 digital_vdd digital_vdd load_up2  sky130_fd_sc_hd__dfrtp_1
xload_dn0  0 dn0 digital_vdd 0 0 digital_vdd digital_vdd load_dn0  sky130_fd_sc_hd__dfrtp_1
xload_dn1  0 dn1 digital_vdd 0 0 digital_vdd digital_vdd load_dn1  sky130_fd_sc_hd__dfrtp_1
xload_dn2  0 dn2 digital_vdd 0 0 digital_vdd digital_vdd load_dn2  sky130_fd_sc_hd__dfrtp_1
cwire_up0  up0  0  10f
cwire_up1  up1  0  10f
cwire_up2  up2  0  10f
cwire_dn0  dn0  0  10f
cwire_dn1  dn1  0  10f
cwire_dn2  dn2  0  10f
