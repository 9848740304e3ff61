<!-- ------------------------------------------------------------------------
     datasheet.md  HAVEL supply-transient detector datasheet
     ------------------------------------------------------------------------ -->

# HAVEL supply-transient detector

## 1 Description

HAVEL watches the 1.8 V digital supply of a radio SoC on SKY130 and raises a flag within nanoseconds of a system-level ESD or electrical-fast-transient disturbance on VDD or VSS. The flag clears itself after a latch time of about 2 to 3 us, with no reset from the power-on reset, so the detector is armed again before the next pulse of a 100 kHz burst. The same microsecond CR timer drives a 1000 um rail clamp, which conducts while a fast overshoot lasts. A level converter grades each disturbance into two 3-bit thermometer codes, up for an overshoot and dn for a dip of the pins. A capture block in the digital domain turns each disturbance, a rise of the flag or of any code bit, into a sticky bit and a saturating 8-bit count, and each code into a level register that holds the highest level since the firmware last cleared it.

The circuit is the self-reset transient detection circuit of Kang and Ker ("Self-Reset Transient Detection Circuit for On-Chip Protection Against System-Level Electrical-Transient Disturbance", Section II). Its latch-time device Mp1 runs from a diode-connected pfet bias leg rather than from off-state leakage, so that the latch time stays near 2 us over process, supply and temperature. The detector's five core blocks and the converter's eight are drawn and simulated as their extraction. The clamp array is still a schematic, and the wiring between blocks is an estimate.

## 2 Pins

The table gives the pins of the analog top level `havel` and of the capture block `havel_capture`.

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd | havel | supply | 1.8 V digital supply, watched and clamped |
| vss | havel | supply | ground of the same domain |
| flag | havel | out | high from a disturbance until the latch clears, CMOS levels on vdd |
| up0, up1, up2 | havel | out | overshoot code, thermometer, each bit high until its channel clears |
| dn0, dn1, dn2 | havel | out | dip code, thermometer, each bit high until its channel clears |
| clk | havel_capture | in | 50 MHz clock |
| rst_n | havel_capture | in | reset, asserted asynchronously and released synchronously |
| flag | havel_capture | in | the detector's flag, asynchronous |
| clear | havel_capture | in | one-cycle firmware clear, synchronous to clk |
| up[2:0], dn[2:0] | havel_capture | in | the converter's codes, asynchronous |
| sticky | havel_capture | out | set by an event, cleared by clear |
| count[7:0] | havel_capture | out | events, saturating at 255, cleared by clear |
| level_up[2:0], level_dn[2:0] | havel_capture | out | code bits that rose since the last clear or reset |

The converter's bits set for the excursions below, at every corner and for both the spike shape (0.5 ns edges, 2 ns) and the EFT shape (5 ns rise, 50 ns decay). The windows do not overlap, so each code is monotonic in the excursion.

| Bit | Overshoot or dip at the pins | Bit | Overshoot or dip at the pins |
|---|---|---|---|
| up0 | 0.45 to 0.65 V overshoot | dn0 | 0.45 to 0.75 V dip |
| up1 | 0.70 to 0.85 V overshoot | dn1 | 0.90 to 1.30 V dip |
| up2 | 1.00 to 1.25 V overshoot | dn2 | 1.50 to 2.10 V dip |

## 3 Operating conditions

The detector is specified over the conditions below. Stresses enter through 50 ohm on each supply pin, and the flag drives a sky130_fd_sc_hd__dfrtp_1 D pin and 10 fF of wire.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply VDD - VSS | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Capture clock | | 50 | | MHz |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V, 70 C, low R and C), sf and fs (1.8 V, 27 C). Eleven more crossings of process, supply, temperature and passives were run outside CI (doc/crossings.rst).

## 4 Electrical characteristics

The table gives every row of the sign-off with its minimum, typical (tt) and maximum value over the corners and samples of the run. The netlist column says what was simulated: "extracted core and converter, schematic clamp" is the extraction (capacitance only) of the thirteen drawn blocks with the schematic of the clamp array, and "extracted" is the extraction of drawn blocks alone (the leakage bench's latch copies and the block benches of signoff/havel_core.toml). The model rows come from the model bench, which compares the extracted core and converter with the Verilog-A model, and the logic and flow rows from the capture block's RTL and its routed layout. The table is written by doc/datasheet_plots.py (`make datasheet`) from the values of the two signoff runs, of signoff/havel.toml and signoff/havel_core.toml, dated in its first line. The table committed here comes from the sign-off run of 2026-12-25 on a clean clone of commit de03f12 (`bash .ci/run`, 872 s on 8 cores). Its spec check of signoff/havel.toml passed 116 of 116 items and its planted faults 7 of 7, and both signoff/havel.toml and signoff/havel_core.toml ended SIGNOFF PASS.

<!-- characteristics: generated by doc/datasheet_plots.py from the signoff run of 2026-12-25 -->

| Row | Condition | Limit | Minimum | Typical | Maximum | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | Re-arm after a 1 V spike, typical | at most 10 us | 2.35 | 2.35 | 2.35 | us | extracted core and converter, schematic clamp |
| function | Re-arm after a 1 V spike, every corner | at most 10 us | 1.95 | 2.35 | 2.56 | us | extracted core and converter, schematic clamp |
| detect_spike | Flag for a 1 V, 2 ns VDD spike | at least 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| detect_expo_pos | Flag for a +5 V exponential pulse | at least 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| detect_expo_neg | Flag for a -6 V exponential pulse | at least 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| detect_sine_pos | Flag for the positive damped sinusoid | at least 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| detect_sine_neg | Flag for the negative damped sinusoid | at least 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| latch_spike_max | Latch time after a 1 V spike, greatest | at most 9 us | 1.95 | 2.34 | 2.56 | us | extracted core and converter, schematic clamp |
| latch_spike_min | Latch time after a 1 V spike, least | at least 0.04 us | 1.95 | 2.34 | 2.56 | us | extracted core and converter, schematic clamp |
| latch_expo_pos | Latch time after a +5 V exponential pulse | 0.04 to 9 us | 2.01 | 2.35 | 2.63 | us | extracted core and converter, schematic clamp |
| latch_expo_neg | Latch time after a -6 V exponential pulse | 0.04 to 9 us | 1.63 | 2.29 | 2.96 | us | extracted core and converter, schematic clamp |
| latch_sine_pos | Latch time after the positive damped sinusoid | 0.04 to 9 us | 1.98 | 2.3 | 2.53 | us | extracted core and converter, schematic clamp |
| latch_sine_neg | Latch time after the negative damped sinusoid | 0.04 to 9 us | 1.9 | 2.25 | 2.53 | us | extracted core and converter, schematic clamp |
| latch_mismatch | Latch time after a 1 V spike, 40 mismatch samples at typical | 0.04 to 9 us | 2.14 |  | 2.72 | us | extracted core and converter, schematic clamp |
| train_flags | Separate flags for three spikes 10 us apart | exactly 3 | 3 | 3 | 3 |  | extracted core and converter, schematic clamp |
| powerup_clamp | Clamp current during a 100 us power-up ramp | at most 10 uA | 0.0978 | 0.122 | 0.691 | uA | extracted core and converter, schematic clamp |
| step_flag | Flag for a 150 mV step with 5 ns edges | at most 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| step_clamp | Clamp current for a 150 mV step with 5 ns edges | at most 10 uA | 2.16e-05 | 0.000404 | 0.0132 | uA | extracted core and converter, schematic clamp |
| powerup_clear | Flag low after VDD reaches 1.62 V | at most 20 us | 0 | 11.3 | 15.8 | us | extracted core and converter, schematic clamp |
| powerup_clear_mismatch | Flag low after VDD reaches 1.62 V, 40 mismatch samples | at most 20 us | 0 |  | 11.6 | us | extracted core and converter, schematic clamp |
| idle_current | Static supply current | at most 0.4 uA | 0.0712 | 0.0712 | 0.0712 | uA | extracted core and converter, schematic clamp |
| leakage_ratio | Mp1 current over summed off-state leakage on its node | at least 10 | 1455 |  | 1455 |  | extracted |
| capture_count | Capture counter after the three-spike train | exactly 3 | 3 | 3 | 3 |  | extracted core and converter, schematic clamp |
| model_agreement | Model latch time against the transistors | at most 25 % | 0.804 | 0.804 | 9.98 | % | model against extracted core and converter, schematic clamp |
| model_burst | Capture count for a 75-pulse burst at 100 kHz, model | exactly 75 | 75 | 75 | 75 |  | model with havel_capture RTL |
| logic_bench | Capture bench failures | at most 0 | 0 | 0 | 0 |  | havel_capture RTL, Icarus |
| logic_reset | Unknown outputs after reset, Icarus | at most 0 | 0 | 0 | 0 |  | havel_capture RTL, Icarus |
| flow_setup | Worst setup slack at 50 MHz, slow and fast corners | at least 0 ns | 13.4 | 13.4 | 13.4 | ns | havel_capture routed, OpenROAD |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns | 0.095 | 0.095 | 0.095 | ns | havel_capture routed, OpenROAD |
| flow_violations | Routing and DRC violations of the capture block | at most 0 | 0 | 0 | 0 |  | havel_capture routed, OpenROAD |
| detect_small_spike (stretch) | Flag for a 0.3 V spike, typical | at least 1 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| bias_current | Bias leg current I_B | at most 100 nA | 36.5 | 52.3 | 73.6 | nA | extracted |
| idle_current_ss_cold | Static supply current at the slow and cold corner | at most 0.4 uA | 0.0448 |  | 0.0448 | uA | extracted core and converter, schematic clamp |
| clamp_conducts_expo_pos | Clamp conducts during the +5 V pulse | at least 20 mA | 37.6 | 38.7 | 39.4 | mA | extracted core and converter, schematic clamp |
| pin_peak_expo_pos | Peak pin voltage during the +5 V pulse | at most 4 V | 3.18 | 3.42 | 3.61 | V | extracted core and converter, schematic clamp |
| clamp_settles_expo_pos | Pin peak-to-peak 20 to 50 ns into the +5 V pulse, while the clamp regulates | at most 0.1 V | 0.038 | 0.038 | 0.0504 | V | extracted core and converter, schematic clamp |
| clamp_release_expo_pos | Clamp on-time after the +5 V pulse | at most 0.3 us | 0 | 0 | 0 | us | extracted core and converter, schematic clamp |
| clamp_release_expo_neg | Clamp on-time after the -6 V pulse | at most 0.3 us | 0 | 0 | 0 | us | extracted core and converter, schematic clamp |
| clamp_release_sine_pos | Clamp on-time after the positive sinusoid | at most 0.3 us | 0 | 0 | 0 | us | extracted core and converter, schematic clamp |
| clamp_release_sine_neg | Clamp on-time after the negative sinusoid | at most 0.3 us | 0 | 0 | 0 | us | extracted core and converter, schematic clamp |
| up0_spike | up0 threshold, overshoot at the pins, spike shape (0.5 ns edges, 2 ns) | 0.45 to 0.65 V | 0.561 | 0.578 | 0.586 | V | extracted core and converter, schematic clamp |
| up0_eft | up0 threshold, overshoot at the pins, EFT shape (5 ns rise, 50 ns decay) | 0.45 to 0.65 V | 0.517 | 0.538 | 0.545 | V | extracted core and converter, schematic clamp |
| up1_spike | up1 threshold, overshoot at the pins, spike shape (0.5 ns edges, 2 ns) | 0.7 to 0.85 V | 0.785 | 0.804 | 0.813 | V | extracted core and converter, schematic clamp |
| up1_eft | up1 threshold, overshoot at the pins, EFT shape (5 ns rise, 50 ns decay) | 0.7 to 0.85 V | 0.729 | 0.763 | 0.777 | V | extracted core and converter, schematic clamp |
| up2_spike | up2 threshold, overshoot at the pins, spike shape (0.5 ns edges, 2 ns) | 1 to 1.25 V | 1.14 | 1.16 | 1.17 | V | extracted core and converter, schematic clamp |
| up2_eft | up2 threshold, overshoot at the pins, EFT shape (5 ns rise, 50 ns decay) | 1 to 1.25 V | 1.07 | 1.11 | 1.13 | V | extracted core and converter, schematic clamp |
| dn0_spike | dn0 threshold, dip at the pins, spike shape (0.5 ns edges, 2 ns) | 0.45 to 0.75 V | 0.651 | 0.651 | 0.661 | V | extracted core and converter, schematic clamp |
| dn0_eft | dn0 threshold, dip at the pins, EFT shape (5 ns rise, 50 ns decay) | 0.45 to 0.75 V | 0.567 | 0.643 | 0.686 | V | extracted core and converter, schematic clamp |
| dn1_spike | dn1 threshold, dip at the pins, spike shape (0.5 ns edges, 2 ns) | 0.9 to 1.3 V | 1.19 | 1.22 | 1.24 | V | extracted core and converter, schematic clamp |
| dn1_eft | dn1 threshold, dip at the pins, EFT shape (5 ns rise, 50 ns decay) | 0.9 to 1.3 V | 0.974 | 1.04 | 1.16 | V | extracted core and converter, schematic clamp |
| dn2_spike | dn2 threshold, dip at the pins, spike shape (0.5 ns edges, 2 ns) | 1.5 to 2.1 V | 1.88 | 1.99 | 2.03 | V | extracted core and converter, schematic clamp |
| dn2_eft | dn2 threshold, dip at the pins, EFT shape (5 ns rise, 50 ns decay) | 1.5 to 2.1 V | 1.67 | 1.73 | 1.78 | V | extracted core and converter, schematic clamp |
| up_code_spike | Up code after a 1 V spike | exactly 2 | 2 | 2 | 2 |  | extracted core and converter, schematic clamp |
| dn_code_spike | Dn code after a 1 V spike | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| up_code_expo_pos | Up code after the +5 V pulse | exactly 3 | 3 | 3 | 3 |  | extracted core and converter, schematic clamp |
| dn_code_expo_pos | Dn code after the +5 V pulse | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| up_code_expo_neg | Up code after the -6 V pulse | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| dn_code_expo_neg | Dn code after the -6 V pulse | exactly 3 | 3 | 3 | 3 |  | extracted core and converter, schematic clamp |
| up_code_step | Up code for the 150 mV step | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| dn_code_step | Dn code for the 150 mV step and its return | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| up_code_idle | Up code through power-up and idle | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| dn_code_idle | Dn code through power-up and idle | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| up_code_powerup | Up code on the 1, 10 and 100 us ramps | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| dn_code_powerup | Dn code on the 100 us ramp | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| code_clear_powerup | Every code bit low after the source reaches 1.62 V, each ramp | at most 20 us | 0 | 0 | 0 | us | extracted core and converter, schematic clamp |
| up_code_mismatch | up code after a 1 V spike, 40 mismatch samples at typical | exactly 2 | 2 |  | 2 |  | extracted core and converter, schematic clamp |
| train_up1_rises | Rises of up1 for three spikes 10 us apart | exactly 3 | 3 | 3 | 3 |  | extracted core and converter, schematic clamp |
| code_clear_spike | Every code bit low after the 1 V spike, from the stress start | at most 9 us | 1.81 | 2.05 | 2.29 | us | extracted core and converter, schematic clamp |
| code_bubble_spike | Longest code that is not a thermometer code, 1 V spike | at most 20 ns | 0 | 0 | 0 | ns | extracted core and converter, schematic clamp |
| code_clear_small_spike | Every code bit low after the 0.3 V spike, from the stress start | at most 9 us | 0 | 0 | 0 | us | extracted core and converter, schematic clamp |
| code_bubble_small_spike | Longest code that is not a thermometer code, 0.3 V spike | at most 20 ns | 0 | 0 | 0 | ns | extracted core and converter, schematic clamp |
| code_clear_expo_pos | Every code bit low after the +5 V pulse, from the stress start | at most 9 us | 2.27 | 2.52 | 2.77 | us | extracted core and converter, schematic clamp |
| code_bubble_expo_pos | Longest code that is not a thermometer code, +5 V pulse | at most 20 ns | 0 | 0 | 0 | ns | extracted core and converter, schematic clamp |
| code_clear_expo_neg | Every code bit low after the -6 V pulse, from the stress start | at most 9 us | 0.919 | 1.18 | 1.72 | us | extracted core and converter, schematic clamp |
| code_bubble_expo_neg | Longest code that is not a thermometer code, -6 V pulse | at most 20 ns | 0 | 0 | 0 | ns | extracted core and converter, schematic clamp |
| code_clear_sine_pos | Every code bit low after the positive sinusoid, from the stress start | at most 9 us | 1.92 | 2.17 | 2.41 | us | extracted core and converter, schematic clamp |
| code_bubble_sine_pos | Longest code that is not a thermometer code, positive sinusoid | at most 20 ns | 0 | 0 | 0 | ns | extracted core and converter, schematic clamp |
| code_clear_sine_neg | Every code bit low after the negative sinusoid, from the stress start | at most 9 us | 1.25 | 1.33 | 1.98 | us | extracted core and converter, schematic clamp |
| code_bubble_sine_neg | Longest code that is not a thermometer code, negative sinusoid | at most 20 ns | 0 | 0 | 0 | ns | extracted core and converter, schematic clamp |
| code_bubble_train | Longest code that is not a thermometer code, three spikes | at most 20 ns | 0 | 0 | 0 | ns | extracted core and converter, schematic clamp |
| dip_v | Dip at the pins of the dip bench, between the dn1 and dn2 windows | 1.33 to 1.47 V | 1.39 | 1.39 | 1.39 | V | extracted core and converter, schematic clamp |
| dn_code_dip | Dn code after a 1.40 V dip of the spike's shape | exactly 2 | 2 | 2 | 2 |  | extracted core and converter, schematic clamp |
| up_code_dip | Up code after a 1.40 V dip of the spike's shape | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| dn_code_dip_mismatch | Dn code after a 1.40 V dip, 40 mismatch samples at typical | exactly 2 | 2 |  | 2 |  | extracted core and converter, schematic clamp |
| code_clear_dip | Every code bit low after the dip, from the stress start | at most 9 us | 1.07 | 1.39 | 1.75 | us | extracted core and converter, schematic clamp |
| code_bubble_dip | Longest code that is not a thermometer code, dip | at most 20 ns | 0 | 0 | 0.00791 | ns | extracted core and converter, schematic clamp |
| recovery_flag_pulse | Flags raised by the first -6 V pulse of the recovery bench | exactly 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| recovery_flag_spike | Flags raised by the 1 V spike 10 us after a -6 V pulse | exactly 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| recovery_flag_second_pulse | Flags raised by the second -6 V pulse, 10 us after the spike | exactly 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| recovery_up_code_spike | Up code of the 1 V spike 10 us after a -6 V pulse | exactly 2 | 2 | 2 | 2 |  | extracted core and converter, schematic clamp |
| recovery_dn_code_spike | Dn code of the 1 V spike 10 us after a -6 V pulse | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| recovery_dn_code_dip | Dn code of the 1.40 V dip 10 us after a -6 V pulse | exactly 2 | 2 | 2 | 2 |  | extracted core and converter, schematic clamp |
| recovery_up_code_dip | Up code of the 1.40 V dip 10 us after a -6 V pulse | exactly 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| code_bubble_recovery | Longest code that is not a thermometer code, recovery bench | at most 20 ns | 0 | 0 | 0.00859 | ns | extracted core and converter, schematic clamp |
| code_clear_recovery | Every code bit low after the last event of the recovery bench, from its start | at most 9 us | 1.07 | 1.39 | 1.76 | us | extracted core and converter, schematic clamp |
| bias_back_recovery | Longest return of a bias or CR node to within 10 mV of rest after an event of the recovery bench (one burst period) | at most 10 us | 3.13 | 4.69 | 7.17 | us | extracted core and converter, schematic clamp |
| gate_low_expo_pos | Least V(node) - V(vss) of rc and the converter nodes, +5 V pulse | at least -3.6 V | -0.294 | -0.254 | -0.218 | V | extracted core and converter, schematic clamp |
| gate_high_expo_pos | Greatest V(node) - V(vss) of rc and the converter nodes, +5 V pulse | at most 2 V | 1.66 | 1.77 | 1.88 | V | extracted core and converter, schematic clamp |
| gate_low_expo_neg | Least V(node) - V(vss) of rc and the converter nodes, -6 V pulse | at least -3.6 V | -3.2 | -3.13 | -3.04 | V | extracted core and converter, schematic clamp |
| gate_high_expo_neg | Greatest V(node) - V(vss) of rc and the converter nodes, -6 V pulse | at most 2 V | 0.549 | 0.62 | 0.806 | V | extracted core and converter, schematic clamp |
| gate_low_sine_pos | Least V(node) - V(vss) of rc and the converter nodes, positive sinusoid | at least -3.6 V | -0.97 | -0.961 | -0.956 | V | extracted core and converter, schematic clamp |
| gate_high_sine_pos | Greatest V(node) - V(vss) of rc and the converter nodes, positive sinusoid | at most 2 V | 1.25 | 1.34 | 1.43 | V | extracted core and converter, schematic clamp |
| gate_low_sine_neg | Least V(node) - V(vss) of rc and the converter nodes, negative sinusoid | at least -3.6 V | -1.52 | -1.52 | -1.51 | V | extracted core and converter, schematic clamp |
| gate_high_sine_neg | Greatest V(node) - V(vss) of rc and the converter nodes, negative sinusoid | at most 2 V | 1.14 | 1.22 | 1.28 | V | extracted core and converter, schematic clamp |
| capture_level_up | Capture level_up after the three-spike train | exactly 2 | 2 | 2 | 2 |  | extracted core and converter, schematic clamp |
| capture_level_dn | Capture level_dn after the three-spike train | at most 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| capture_level_bubble | Capture level register never outside a thermometer code | at most 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| capture_dip_first | Capture count after the 1.4 V dip alone | exactly 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| capture_dip_count | Capture count after the dip and the 1 V spike | exactly 2 | 2 | 2 | 2 |  | extracted core and converter, schematic clamp |
| capture_dip_sticky | Capture sticky bit after the dip and the spike | at least 1 | 1 | 1 | 1 |  | extracted core and converter, schematic clamp |
| capture_dip_level_up | Capture level_up after the dip and the spike | exactly 2 | 2 | 2 | 2 |  | extracted core and converter, schematic clamp |
| capture_dip_level_dn | Capture level_dn after the dip and the spike | exactly 2 | 2 | 2 | 2 |  | extracted core and converter, schematic clamp |
| capture_dip_level_bubble | Capture level register never outside a thermometer code, dip and spike | at most 0 | 0 | 0 | 0 |  | extracted core and converter, schematic clamp |
| well_reverse_expo_pos | Least reverse bias of the dn p-well junctions, +5 V pulse | at least 0 V | 1.61 | 1.79 | 1.97 | V | extracted core and converter, schematic clamp |
| well_reverse_expo_neg | Least reverse bias of the dn p-well junctions, -6 V pulse | at least 0 V | 0.438 | 0.554 | 0.675 | V | extracted core and converter, schematic clamp |
| well_reverse_sine_pos | Least reverse bias of the dn p-well junctions, positive sinusoid | at least 0 V | 1.24 | 1.39 | 1.52 | V | extracted core and converter, schematic clamp |
| well_reverse_sine_neg | Least reverse bias of the dn p-well junctions, negative sinusoid | at least 0 V | 0.948 | 1.08 | 1.19 | V | extracted core and converter, schematic clamp |
| timer_tau | Decay time constant of rc after a 150 mV supply step, with its loads | 0.7 to 1.4 us | 0.841 | 1.04 | 1.26 | us | extracted |
| driver_delay | rc to clamp gate at half supply, into the 1000 um array | at most 20 ns | 9.02 | 11.5 | 17.6 | ns | extracted |
| inverter_margin | Inverter threshold above the rc level at which a latch at rest sets | at least 0.1 V | 0.105 | 0.24 | 0.459 | V | extracted |
| latch_time | q high after the rc pulse of a 1 V spike | 0.3 to 3 us | 1.87 | 2.21 | 2.48 | us | extracted |
| buffer_delay | q to flag on the set edge, into a dfrtp_1 D pin and 10 fF | at most 1 ns | 0.128 | 0.176 | 0.258 | ns | extracted |
| dn_latch_time | q high after a 2 ns pulse of d 1 V below the gate | 0.3 to 3 us | 1.24 | 1.63 | 2.15 | us | extracted |
| up_bias_back | vref and sg back within 10 mV of rest after the -6 V pulse's supply reversal | at most 10 us | 3.32 | 4.8 | 7.09 | us | extracted |
| up_latch_time | q high after a 2 ns pulse of 1 V on u over its rest level | 0.3 to 3 us | 1.73 | 1.76 | 1.76 | us | extracted |
| dn_bias_back | vg back within 10 mV of rest after the -6 V pulse's supply reversal | at most 10 us | 0.403 | 0.457 | 0.506 | us | extracted |
| up_divider_alpha | Move of u1 over the pins' move, 2 ns into a 0.2 V overshoot | 0.6 to 0.66 | 0.618 | 0.628 | 0.636 |  | extracted |
| dn_att0_alpha | Move of d0 over the pins' move, 2 ns into a 0.2 V dip | at least 0.76 | 0.864 | 0.87 | 0.875 |  | extracted |
| dn_att1_split | Alpha of d1 less alpha of g1, 2 ns into a 0.2 V dip | 0.409 to 0.456 | 0.437 | 0.441 | 0.444 |  | extracted |
| dn_att2_split | Alpha of d2 less alpha of g2, 2 ns into a 0.2 V dip | 0.209 to 0.236 | 0.219 | 0.221 | 0.223 |  | extracted |

<!-- end of characteristics -->

One row of the table is not met: the stretch row detect_small_spike reads 0, and it stands on signoff/pending with its three attempts in doc/notes/small_spike_attempts.rst. The dn rows that stood there before the dn channels' repair, dn_code_idle and dn_code_expo_pos, read 0 at every corner in this run (doc/notes/dn_false_codes.rst).

## 5 Behavioural model

models/havel.va models the detector with its flag (the code bits are not modelled yet and are tied low in the model bench) for system simulation and for records too long for the transistors. The model bench fits its parameters afresh at each corner from short runs of the extracted blocks, then runs the transistors and the model on the same 1 V spike (model_agreement, at most 25 %) and the model with havel_capture through 75 spikes at 100 kHz (model_burst). README section 6 gives how each parameter is found and the fitted values at each corner.

The table gives the latch time after the 1 V spike on the extracted core and converter and on the model, their difference and the model's burst count at each corner, from the model bench's log. It is written by doc/datasheet_plots.py.

<!-- model: generated by doc/datasheet_plots.py from the signoff run of 2026-12-25 -->

| Corner | Transistors, extracted core and converter (us) | Model (us) | latch_err_pct | burst_count, model | sticky at the end, model |
|---|---|---|---|---|---|
| tt | 2.344 | 2.362 | 0.80 | 75 | 1 |
| ss_cold | 2.561 | 2.815 | 9.93 | 75 | 1 |
| ff_hot | 1.948 | 1.865 | 4.25 | 75 | 1 |
| sf | 2.221 | 2.260 | 1.75 | 75 | 1 |
| fs | 2.237 | 2.460 | 9.98 | 75 | 1 |

<!-- end of model -->

The model's latch time after the -6 V pulse of the expo_neg bench is 12 to 22 % short of the transistors' over the five corners (1.87 against 2.29 us at tt, 2.31 against 2.96 us at ss_cold, model bench of the sign-off run named in section 4, extracted core and converter); no row judges it, and it is a known limit of the model. Figures of the burst come from the model only: a 750 us burst on the transistors was not run.

## 6 Capture logic

havel_capture (rtl/havel_capture.sv) samples the flag and each code bit through its own two-stage synchroniser and rise detector at 50 MHz. An event is a rise of the flag or of any code bit, and the rises of other inputs within three cycles of it are merged into it, so a spike with its up bits counts once and a dip that raises no flag still counts. An input that rises again starts a new event. Each event sets sticky and adds one to count, which saturates at 255. It appears on the outputs 40 to 60 ns after its input goes high, and an event in the cycle of a clear is kept. A code bit's rise also sets its bit of level_up or level_dn. A clear written while a code bit is high leaves that bit clear until its next rise.

The table gives the capture block's figures from the sign-off run named in section 4, with the event of a flag or code bit rise and its merge window. The bench and reset test run the RTL in Icarus, and the flow takes it through the kit's OpenROAD flow (platform sky130hd) at 50 MHz, timed at the slow and fast Liberty with a 5 % derate.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Bench failures (reference model checked every cycle) | 0 | at most 0 | RTL, Icarus |
| Unknown output bits in the ten cycles after each reset release | 0 | at most 0 | RTL, Icarus |
| Worst setup slack | 13.443 ns | at least 0 ns | routed layout, OpenROAD |
| Worst hold slack | 0.095 ns | at least 0 ns | routed layout, OpenROAD |
| Routing DRC errors, antenna nets and unrouted nets | 0 | at most 0 | routed layout, OpenROAD |
| Standard-cell area | 2641.3 um2 | | routed layout, OpenROAD |
| Die | 70 by 70 um (4900 um2) | | flow/config.mk |
| level_up, level_dn after the three-spike train, whole circuit | 2 and 0 set bits | exactly 2, at most 0 | extracted core, schematic clamp and converter, d_cosim |

The bench's log of that run counts the cases it drove: clears with an event 12, clears without one 283, events at the saturated count 45, resets in the middle of a count 22, clears with a code rise 15, clears while a code bit was high 23, clears between code rises 4, code bits that rose in one cycle 253, in successive cycles 15 and at reset release 2, events of codes alone 225, of the flag with codes 183, merged rises 46, merges in the last cycle of a window 4, rises after a window 6, repeated rises 7, and clears in an event's cycle before a merge 5 and in a merge's cycle 5. In runs of the reset test on scratch copies of the block (Icarus, 2026-12-24, doc/notes/reset_test_coverage.rst), a missing reset on the synchroniser (flag_sync) was caught with 6 unknown output bits, while a missing reset on the rise detector's flop (flag_last) is not seen at the outputs and is not caught.

The flow's own DRC and LVS targets were not run, and signoff does not check the capture block's layout.

## 7 Layout

The detector's five core blocks and the converter's eight are drawn by layout/havel_layout.py, DRC-clean in KLayout and Magic and LVS-matched by netgen in the sign-off of signoff/havel_core.toml. The kit's KLayout deck has no rule for diffusion or tap outside nsdm and psdm (n/psdm.9); README section 5 says how that rule was checked. The clamp array (1000/0.15 um) and the top level that wires the blocks together are not drawn yet. The core's area goes mostly to R_B, the bias leg's 17 Mohm res_high_po resistor in the latch, and the converter's to the attenuators' resistors and their 2 um MIM units. Each dn detector sits in an isolated p-well (1.41 by 9.15 um) inside a deep n-well whose n-well ring is on vdd.

The table gives each block's area as the lvs check of signoff/havel_core.toml measures it, from the sign-off run named in section 4. The project's goals are at most 60,000 um2 for the core's five blocks and at most 20,000 um2 for the converter, whose total counts the up channel and the dn latch three times and the code buffer six times, as the top level places them, and leaves out the wiring between blocks.

| Block | Area (um2) |
|---|---|
| havel_timer | 1912 |
| havel_clamp_driver | 705 |
| havel_input_inv | 51 |
| havel_latch | 17416 |
| havel_buffer | 26 |
| Sum of the five core blocks | 20111 |
| havel_up_bias | 478 |
| havel_up_divider | 4214 |
| havel_up_channel | 333 |
| havel_dn_att0 | 1922 |
| havel_dn_att1 | 2752 |
| havel_dn_att2 | 2396 |
| havel_dn_bias | 526 |
| havel_dn_latch | 304 |
| Converter, with three up channels, three dn latches and six code buffers | 14353 |

The pictures are drawn from the GDS by layout/plot_layout.py (`make pictures`). The first shows every block at one scale, and is no placement of the macro.

| Block | Picture |
|---|---|
| all drawn blocks | ![havel_blocks](img/havel_blocks.png) |
| havel_timer | ![havel_timer](img/havel_timer.png) |
| havel_clamp_driver | ![havel_clamp_driver](img/havel_clamp_driver.png) |
| havel_input_inv | ![havel_input_inv](img/havel_input_inv.png) |
| havel_latch | ![havel_latch](img/havel_latch.png) |
| havel_buffer | ![havel_buffer](img/havel_buffer.png) |
| havel_up_bias | ![havel_up_bias](img/havel_up_bias.png) |
| havel_up_divider | ![havel_up_divider](img/havel_up_divider.png) |
| havel_up_channel | ![havel_up_channel](img/havel_up_channel.png) |
| havel_dn_att0 | ![havel_dn_att0](img/havel_dn_att0.png) |
| havel_dn_att1 | ![havel_dn_att1](img/havel_dn_att1.png) |
| havel_dn_att2 | ![havel_dn_att2](img/havel_dn_att2.png) |
| havel_dn_bias | ![havel_dn_bias](img/havel_dn_bias.png) |
| havel_dn_latch | ![havel_dn_latch](img/havel_dn_latch.png) |

## 8 Plots

doc/datasheet_plots.py (`make datasheet`) draws the plots below from a signoff run; each plot's title names its run and its netlist. The plots committed here come from the sign-off run named in section 4.

![Response to a 1 V spike](img/datasheet_spike_response.png)

The response to a 1 V, 2 ns spike on VDD at tt, ss_cold and ff_hot (spike bench, extracted core, schematic clamp and converter): rc jumps with the supply and decays with the timer's time constant, node a is pulled to vss and then charged by I_P1, q and the flag follow it.

![Latch time against corner](img/datasheet_latch_corners.png)

The latch time at each corner for each of the five stresses (stress benches, extracted core, schematic clamp and converter), against the 9 us limit.

![Mismatch histogram](img/datasheet_mismatch.png)

The latch time after the 1 V spike for the 40 mismatch samples at tt (spike bench, extracted core, schematic clamp and converter).

![Code bit thresholds](img/datasheet_levels.png)

The threshold of each code bit at the five corners, as the excursion at the pins for the spike shape and for the EFT shape, against its window (levels bench, extracted core, schematic clamp and converter).

![Burst with the capture count](img/datasheet_burst.png)

The model's flag through 75 spikes at 100 kHz, with the sticky bit and the count of havel_capture in d_cosim (model bench at tt, model only).
