* HAVEL input inverter block bench: threshold against the latch's set level
* ---------------------------------------------------------------------------
* input_inv.sp  Input inverter threshold above Mn1's set level
* ---------------------------------------------------------------------------

* slow rc ramp to the supply, through the impedance of C_T
vdd      vdd    0   {vdd}
vramp    rc_in  0   pwl(0 0  1u 0  19u {vdd})
rsource  rc_in  rc  200

* inverter under test, loaded by the latch as in the detector
xdut     vdd 0 rc rcb     havel_input_inv
xlatch   vdd 0 rc rcb q vbp   havel_latch
cw_rcb   rcb  0  2f

.csparam vnom={vdd}
.tran 10n 20u 0 10n
.control
set num_threads=1
save rc rcb q
run

* Figure: rc at the inverter's trip minus rc where the latch sets with rcb
* still high. Mn2 must be released only once Mn1 has pulled node a low.
* Otherwise q floats while rc sits between the two levels, and Mp2's
* off-state leakage can lift it to a false flag.
let half = vnom/2
meas tran t_inverter when v(rcb)=$&half fall=1
meas tran t_set when v(q)=$&half rise=1
meas tran rc_inverter find v(rc) at=$&t_inverter
meas tran rc_set find v(rc) at=$&t_set
let margin_v = rc_inverter - rc_set
echo "margin_v = $&margin_v"
.endc
.end
