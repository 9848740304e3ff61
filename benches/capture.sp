* HAVEL capture bench: three 1 V spikes into the detector and the capture logic
* ---------------------------------------------------------------------------
* capture.sp  Whole circuit with havel_capture at 50 MHz
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress: three spikes 10 us apart
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  1u 0  1.0005u 1  1.002u 1  1.0025u 0
+                                       11u 0  11.0005u 1  11.002u 1  11.0025u 0
+                                       21u 0  21.0005u 1  21.002u 1  21.0025u 0)
vstress_vss  stress_vss  0          0

* clock and reset
acap_clock  0 cap_clk  capture_clock
.model capture_clock d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0
vcap_rst    cap_rst    0  pwl(0 0  100n 0  100.1n {vdd})
vcap_clear  cap_clear  0  0

* capture logic: flag read by the same bridge threshold as the synchroniser input
acap_in  [flag cap_rst cap_clear] [cap_flag_d cap_rst_n_d cap_clear_d]  capture_in
.model capture_in adc_bridge in_low={vdd/2} in_high={vdd/2}
acap  [cap_clk cap_rst_n_d cap_flag_d cap_clear_d]
+     [cap_sticky_d cap_count7_d cap_count6_d cap_count5_d cap_count4_d cap_count3_d cap_count2_d cap_count1_d cap_count0_d]
+     capture_rtl
.model capture_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/havel_capture.vvp"]
acap_out  [cap_sticky_d cap_count7_d cap_count6_d cap_count5_d cap_count4_d cap_count3_d cap_count2_d cap_count1_d cap_count0_d]
+         [sticky count7 count6 count5 count4 count3 count2 count1 count0]  capture_out
.model capture_out dac_bridge out_low=0 out_high=1 out_undef=0.5

.control
set num_threads=1
save flag sticky count0 count1 count2 count3 count4 count5 count6 count7
tran 5n 32u 0 5n

* count at the end of the run
meas tran count_b0 find v(count0) at=31.9u
meas tran count_b1 find v(count1) at=31.9u
meas tran count_b2 find v(count2) at=31.9u
meas tran count_b3 find v(count3) at=31.9u
meas tran count_b4 find v(count4) at=31.9u
meas tran count_b5 find v(count5) at=31.9u
meas tran count_b6 find v(count6) at=31.9u
meas tran count_b7 find v(count7) at=31.9u
meas tran sticky_end find v(sticky) at=31.9u
let count = (count_b0 gt 0.5) + 2*(count_b1 gt 0.5) + 4*(count_b2 gt 0.5) + 8*(count_b3 gt 0.5)
let count = count + 16*(count_b4 gt 0.5) + 32*(count_b5 gt 0.5) + 64*(count_b6 gt 0.5) + 128*(count_b7 gt 0.5)
let sticky_bit = sticky_end gt 0.5
echo "count = $&count"
echo "sticky = $&sticky_bit"
.endc
.end
