* HAVEL dn attenuator 2 block bench: alpha of d2 and g2 in a 2 ns dip
* ---------------------------------------------------------------------------
* dn_att2.sp  Attenuation of d2 and g2 in the top level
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
save vdd vss xdut.d2 xdut.g2
run

* each node's move over the pins' move, 2 ns after the step starts
meas tran vdd_rest find v(vdd) at=19.9n
meas tran vss_rest find v(vss) at=19.9n
meas tran vdd_step find v(vdd) at=22n
meas tran vss_step find v(vss) at=22n
meas tran d2_rest find v(xdut.d2) at=19.9n
meas tran d2_step find v(xdut.d2) at=22n
meas tran g2_rest find v(xdut.g2) at=19.9n
meas tran g2_step find v(xdut.g2) at=22n
let swing = vdd_step - vss_step - vdd_rest + vss_rest
let alpha_d2 = (d2_step - vss_step - d2_rest + vss_rest)/swing
echo "alpha_d2 = $&alpha_d2"
let alpha_g2 = (g2_step - vss_step - g2_rest + vss_rest)/swing
echo "alpha_g2 = $&alpha_g2"

* dn2 trips at the replica's gap over this difference
let split = alpha_d2 - alpha_g2
echo "split = $&split"
.endc
.end
