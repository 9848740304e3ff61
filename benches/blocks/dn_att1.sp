* HAVEL dn attenuator 1 block bench: alpha of d1 and g1 in a 2 ns dip
* ---------------------------------------------------------------------------
* dn_att1.sp  Attenuation of d1 and g1 in the top level
* ---------------------------------------------------------------------------

* The attenuator is measured inside the top level and the fixture, so that
* its nodes carry their real loads, the p-well junction estimates included.

* the clamp array, not drawn
.include $ROOT/cells/havel_clamp.spice
.include $ROOT/benches/fixture.inc

* stress: a 0.2 V dip with a 0.5 ns edge, held, below every dn threshold
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  20n 0  20.5n -0.2)
vstress_vss  stress_vss  0          0

.tran 0.02n 22.5n 0 0.02n
.control
set num_threads=1
save vdd vss xdut.d1 xdut.g1
run

* each node's move over the pins' move, 2 ns after the step starts
meas tran vdd_rest find v(vdd) at=19.9n
meas tran vss_rest find v(vss) at=19.9n
meas tran vdd_step find v(vdd) at=22n
meas tran vss_step find v(vss) at=22n
meas tran d1_rest find v(xdut.d1) at=19.9n
meas tran d1_step find v(xdut.d1) at=22n
meas tran g1_rest find v(xdut.g1) at=19.9n
meas tran g1_step find v(xdut.g1) at=22n
let swing = vdd_step - vss_step - vdd_rest + vss_rest
let alpha_d1 = (d1_step - vss_step - d1_rest + vss_rest)/swing
echo "alpha_d1 = $&alpha_d1"
let alpha_g1 = (g1_step - vss_step - g1_rest + vss_rest)/swing
echo "alpha_g1 = $&alpha_g1"

* dn1 trips at the replica's gap over this difference
let split = alpha_d1 - alpha_g1
echo "split = $&split"
.endc
.end
