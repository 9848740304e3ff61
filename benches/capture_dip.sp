* HAVEL capture dip bench: a 1.4 V dip, then a 1 V spike, into the capture logic
* ---------------------------------------------------------------------------
* capture_dip.sp  Dip and spike events with havel_capture at 50 MHz
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress: a dip of the spike's shape, then the 1 V spike 10 us later
* The dip raises no flag and reaches the count through its dn bits alone.
* The spike's flag and up bits rise together and must count once.
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  1u 0  1.0005u -1.44  1.002u -1.44  1.0025u 0
+                                       11u 0  11.0005u 1  11.002u 1  11.0025u 0)
vstress_vss  stress_vss  0          0

* clock and reset
acap_clock  0 cap_clk  capture_clock
.model capture_clock d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
vcap_rst    cap_rst    0  pwl(0 0  100n 0  100.1n {vdd})
vcap_clear  cap_clear  0  0

* capture logic, bridged as in the capture bench
* d_cosim takes the module's inputs, then its outputs, each in declaration
* order with vectors from the top bit down.
acap_in  [flag cap_rst cap_clear up2 up1 up0 dn2 dn1 dn0]
+        [cap_flag_d cap_rst_n_d cap_clear_d cap_up2_d cap_up1_d cap_up0_d cap_dn2_d cap_dn1_d cap_dn0_d]
+        capture_in
.model capture_in adc_bridge in_low={vdd/2} in_high={vdd/2}
acap  [cap_clk cap_rst_n_d cap_flag_d cap_clear_d cap_up2_d cap_up1_d cap_up0_d cap_dn2_d cap_dn1_d cap_dn0_d]
+     [cap_sticky_d cap_count7_d cap_count6_d cap_count5_d cap_count4_d cap_count3_d cap_count2_d cap_count1_d cap_count0_d
+      cap_level_up2_d cap_level_up1_d cap_level_up0_d cap_level_dn2_d cap_level_dn1_d cap_level_dn0_d]
+     capture_rtl
.model capture_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/havel_capture.vvp"]
acap_out  [cap_sticky_d cap_count7_d cap_count6_d cap_count5_d cap_count4_d cap_count3_d cap_count2_d cap_count1_d cap_count0_d
+          cap_level_up2_d cap_level_up1_d cap_level_up0_d cap_level_dn2_d cap_level_dn1_d cap_level_dn0_d]
+         [sticky count7 count6 count5 count4 count3 count2 count1 count0
+          level_up2 level_up1 level_up0 level_dn2 level_dn1 level_dn0]
+         capture_out
.model capture_out dac_bridge out_low=0 out_high=1 out_undef=0.5

.control
set num_threads=1
save vdd vss flag sticky count0 count1 count2 count3 count4 count5 count6 count7
save up0 up1 up2 dn0 dn1 dn2
save level_up0 level_up1 level_up2 level_dn0 level_dn1 level_dn2
* 2 ns steps, as in the capture bench, against the co-simulation's time reversal
tran 5n 22u 0 2n

* pins, flag and codes for the rises' spread
set wr_singlescale wr_vecnames
option numdgt=8
wrdata waves.txt vdd vss flag up0 up1 up2 dn0 dn1 dn2

* count after the dip and at the end of the run
meas tran dip_b0 find v(count0) at=10.9u
meas tran dip_b1 find v(count1) at=10.9u
meas tran count_b0 find v(count0) at=21.9u
meas tran count_b1 find v(count1) at=21.9u
meas tran count_b2 find v(count2) at=21.9u
meas tran count_b3 find v(count3) at=21.9u
meas tran count_b4 find v(count4) at=21.9u
meas tran count_b5 find v(count5) at=21.9u
meas tran count_b6 find v(count6) at=21.9u
meas tran count_b7 find v(count7) at=21.9u
meas tran sticky_end find v(sticky) at=21.9u
let dip_count = (dip_b0 gt 0.5) + 2*(dip_b1 gt 0.5)
let count = (count_b0 gt 0.5) + 2*(count_b1 gt 0.5) + 4*(count_b2 gt 0.5) + 8*(count_b3 gt 0.5)
let count = count + 16*(count_b4 gt 0.5) + 32*(count_b5 gt 0.5) + 64*(count_b6 gt 0.5) + 128*(count_b7 gt 0.5)
let sticky_bit = sticky_end gt 0.5
echo "dip_count = $&dip_count"
echo "count = $&count"
echo "sticky = $&sticky_bit"

* level registers at the end of the run, as thermometer values
meas tran level_up_b0 find v(level_up0) at=21.9u
meas tran level_up_b1 find v(level_up1) at=21.9u
meas tran level_up_b2 find v(level_up2) at=21.9u
meas tran level_dn_b0 find v(level_dn0) at=21.9u
meas tran level_dn_b1 find v(level_dn1) at=21.9u
meas tran level_dn_b2 find v(level_dn2) at=21.9u
let level_up = (level_up_b0 gt 0.5) + (level_up_b1 gt 0.5) + (level_up_b2 gt 0.5)
let level_dn = (level_dn_b0 gt 0.5) + (level_dn_b1 gt 0.5) + (level_dn_b2 gt 0.5)
echo "level_up = $&level_up"
echo "level_dn = $&level_dn"

* bubble: a set bit above a clear one in either register, at any time point
let up_bubble = (v(level_up2) gt 0.5) * (v(level_up1) lt 0.5) + (v(level_up1) gt 0.5) * (v(level_up0) lt 0.5)
let dn_bubble = (v(level_dn2) gt 0.5) * (v(level_dn1) lt 0.5) + (v(level_dn1) gt 0.5) * (v(level_dn0) lt 0.5)
let level_bubble = vecmax(up_bubble + dn_bubble) gt 0
echo "level_bubble = $&level_bubble"
.endc
.end
