* HAVEL timer block bench: R_T C_T from a 150 mV supply step
* ---------------------------------------------------------------------------
* timer.sp  Time constant of the CR timer under its loads
* ---------------------------------------------------------------------------
.include $ROOT/cells/havel_clamp.spice

* supply step, 5 ns edges, through 50 ohm
* The 150 mV of the immunity row keeps rc below every threshold, so that the
* loads hold still while rc decays.
vsupply  supply_dc  0          {vdd}
vstep    supply     supply_dc  pwl(0 0  1u 0  1.005u 0.15)
rsource  supply     vdd        50

* timer under test
xdut  vdd 0 rc  havel_timer

* loads on rc, as in the detector
xdriver  vdd 0 rc gate    havel_clamp_driver
xclamp   vdd 0 gate       havel_clamp
xinv     vdd 0 rc rcb     havel_input_inv
xlatch   vdd 0 rc rcb q vbp   havel_latch
cw_rc    rc   0  4f
cw_rcb   rcb  0  2f

.tran 5n 6u 0 5n
.control
set num_threads=1
save rc
run

* decay of rc between 60 % and 20 % of its peak
meas tran rc_peak max v(rc) from=1u to=1.1u
let level_high = 0.6*rc_peak
let level_low = 0.2*rc_peak
meas tran t_high when v(rc)=$&level_high fall=1
meas tran t_low when v(rc)=$&level_low fall=1
let tau_us = (t_low - t_high)/ln(3)*1e6
echo "tau_us = $&tau_us"
.endc
.end
