* HAVEL clamp driver block bench: gate delay into the clamp array
* ---------------------------------------------------------------------------
* clamp_driver.sp  Clamp driver delay from rc to the array gate
* ---------------------------------------------------------------------------
.include $ROOT/cells/havel_clamp.spice

* rc edge of the +5 V pulse: 1 ns from 10 to 90 %, through the impedance of C_T
vdd      vdd    0   {vdd}
vedge    rc_in  0   pwl(0 0  10n 0  11.25n {vdd})
rsource  rc_in  rc  200

* driver under test, into the schematic array
xdut    vdd 0 rc gate  havel_clamp_driver
xclamp  vdd 0 gate     havel_clamp

.csparam vnom={vdd}
.tran 10p 80n 0 10p
.control
set num_threads=1
save rc gate
run

* rc to gate, both at half supply
let half = vnom/2
meas tran t_rc when v(rc)=$&half rise=1
meas tran t_gate when v(gate)=$&half rise=1
let delay_ns = (t_gate - t_rc)*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
