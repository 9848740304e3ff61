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

* device under test
xdut  vdd vss flag  havel

* flag load: synchroniser input and wire, on the clean digital supply
vdigital  digital_vdd  0  {vdd}
xload_ff  0 flag digital_vdd 0 0 digital_vdd digital_vdd load_q  sky130_fd_sc_hd__dfrtp_1
cwire     flag  0  10f

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
