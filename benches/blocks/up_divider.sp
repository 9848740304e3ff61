* HAVEL up divider block bench: alpha of u0 to u2 in a 2 ns overshoot
* ---------------------------------------------------------------------------
* up_divider.sp  Attenuation of the up nodes in the top level
* ---------------------------------------------------------------------------

* The attenuator is measured inside the top level and the fixture, so that
* its nodes carry their real loads, the p-well junction estimates included.

* the clamp array, not drawn
.include $ROOT/cells/havel_clamp.spice
.include $ROOT/benches/fixture.inc

* stress: a 0.2 V overshoot with a 0.5 ns edge, held, below every up threshold
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  20n 0  20.5n 0.2)
vstress_vss  stress_vss  0          0

.tran 0.02n 22.5n 0 0.02n
.control
set num_threads=1
save vdd vss xdut.u0 xdut.u1 xdut.u2
run

* each node's move over the pins' move, 2 ns after the step starts
meas tran vdd_rest find v(vdd) at=19.9n
meas tran vss_rest find v(vss) at=19.9n
meas tran vdd_step find v(vdd) at=22n
meas tran vss_step find v(vss) at=22n
meas tran u0_rest find v(xdut.u0) at=19.9n
meas tran u0_step find v(xdut.u0) at=22n
meas tran u1_rest find v(xdut.u1) at=19.9n
meas tran u1_step find v(xdut.u1) at=22n
meas tran u2_rest find v(xdut.u2) at=19.9n
meas tran u2_step find v(xdut.u2) at=22n
let swing = vdd_step - vss_step - vdd_rest + vss_rest
let alpha_u0 = (u0_step - vss_step - u0_rest + vss_rest)/swing
echo "alpha_u0 = $&alpha_u0"
let alpha_u1 = (u1_step - vss_step - u1_rest + vss_rest)/swing
echo "alpha_u1 = $&alpha_u1"
let alpha_u2 = (u2_step - vss_step - u2_rest + vss_rest)/swing
echo "alpha_u2 = $&alpha_u2"
.endc
.end
