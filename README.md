<!-- ------------------------------------------------------------------------
     README.md  HAVEL self-resetting supply-transient detector
     ------------------------------------------------------------------------ -->

# HAVEL

HAVEL is a self-resetting supply-transient detector for the 1.8 V digital domain of a low-power radio SoC, on SKY130. A system-level ESD or electrical-fast-transient disturbance on VDD or VSS raises its flag within nanoseconds. The flag clears itself after a latch time of about 2 us, with no reset from the power-on reset, so the detector is armed again before the next pulse of a 100 kHz burst. A level converter grades each disturbance into two 3-bit thermometer codes, up for an overshoot of the pins and dn for a dip, so that firmware can scale its recovery. A capture block in the digital domain turns each disturbance, seen as a rise of the flag or of a code bit, into a sticky bit and a count, and each code into a level register.

The detector is the self-reset transient detection circuit of Kang and Ker ("Self-Reset Transient Detection Circuit for On-Chip Protection Against System-Level Electrical-Transient Disturbance", Section II), with two changes. Its microsecond CR timer also drives a rail clamp of 1000 um, and the latch-time device Mp1 runs from a diode-connected pfet bias leg instead of off-state leakage. The converter's channels are built on the same principle, each with its own attenuated CR node and a self-clearing latch timed from the same bias leg.

## 1 Block diagram

```
 VDD ──┬──────────────┬──────────────┬────────────────┬─────────────┐
       │              │              │                │             │
      ═╧═ C_T         │              │                │             │
       │    rc  ┌─────┴─────┐ gate ┌─┴──────────┐     │             │
       ├───────►│  clamp    ├─────►│ clamp NMOS │     │             │
       │        │  driver   │      │  1000 um   │     │             │
      R_T       └───────────┘      └────────────┘     │             │
       │        ┌───────────┐ rcb  ┌──────────────────┴─┐ q  ┌──────┴─┐ flag  ┌─────────┐
       │   rc ─►│  input    ├─────►│ latch (Mn1 Mn2     ├───►│ output ├──────►│ capture │─► sticky
       │        │  inverter │  rc─►│ Mp1 Mp2, bias leg) │    │ buffer │       │  (RTL)  │─► count[7:0]
 VSS ──┴────────┴───────────┴──────┴─────────┬──────────┴────┴────────┘       │         │─► level_up[2:0]
                                             │ vbp                            │         │─► level_dn[2:0]
           level converter                   ▼                                │         │
          ┌─────────────────┐ u0 u1 u2  ┌─────────────────┐ q_up  ┌─────────┐ │         │
 VDD, VSS │ up divider and  ├──────────►│ 3 up channels   ├──────►│ buffers ├─┤ up[2:0] │
          │ bias (vref, sg) │           │ (detector+latch)│       └─────────┘ │         │
          └─────────────────┘           └─────────────────┘                   │         │
          ┌─────────────────┐ d0 d1 d2  ┌─────────────────┐ q_dn  ┌─────────┐ │         │
 VDD, VSS │ 3 dn attenuators├──────────►│ 3 dn latches    ├──────►│ buffers ├─┤ dn[2:0] │
          │ and dn0 bias    │           │ (p-well nfets)  │       └─────────┘ └─────────┘
          └─────────────────┘           └─────────────────┘
```

A positive transient couples through C_T onto rc. Mn1 pulls node a low, Mp2 pulls q high and the buffer raises the flag. Once the supply settles, rc returns to about zero and Mp1 charges node a with I_P1 (21 nA at tt). When node a reaches the trip level set by Mp2 against Mn2, q falls and the flag clears. A negative transient drags node a down with VDD; when VDD recovers, node a lags and the latch comes up set. The clamp driver turns the array on while rc is above its first stage's threshold, and the clamp then regulates the pin.

In the converter each level has a CR node of its own that moves by a fixed fraction of the excursion. An overshoot lifts an up node above its detector's threshold, and a dip pulls a dn node below its detector's gate. The detector sets its channel latch, whose bit then clears after its own latch time of 1 to 2 us. Section 4 describes the converter.

## 2 Results

Every figure in this section is from the sign-off run of 2026-12-25 on a clean clone of commit de03f12 (`bash .ci/run` with an empty HOME, 872 s on 8 cores, exit status 0). Its spec check of signoff/havel.toml passed 116 of 116 items in 486 s and its planted faults 7 of 7 in 348 s, and signoff/havel.toml and signoff/havel_core.toml both ended SIGNOFF PASS. The run simulates the extraction (capacitance only) of the thirteen drawn blocks, the detector's five and the converter's eight, with the schematic of the clamp array, the estimated wire loads between blocks in cells/havel.spice and the kit's netlist of the flag's load flop. signoff's own table marks such a row "met on the schematic", because the clamp array is not drawn. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V, 70 C, low R and C), sf and fs (1.8 V, 27 C).

The table lists each locked row of the specification with its worst value and where it occurs, with the converter fitted.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| function_tt, re-arm after a 1 V spike | at most 10 us | 2.35 us | tt | | met |
| function, re-arm after a 1 V spike | at most 10 us | 2.56 us | ss_cold | 1.95 to 2.56 us | met |
| detect_spike, detect_expo_pos, detect_expo_neg, detect_sine_pos, detect_sine_neg | flag asserted | 1 | every corner | | met |
| latch_spike_max | at most 9 us | 2.56 us | ss_cold | | met |
| latch_spike_min | at least 0.04 us | 1.95 us | ff_hot | | met |
| latch_expo_pos | 0.04 to 9 us | 2.63 us | ss_cold | 2.01 to 2.63 us | met |
| latch_expo_neg | 0.04 to 9 us | 2.96 us | ss_cold | 1.63 to 2.96 us | met |
| latch_sine_pos | 0.04 to 9 us | 2.53 us | ss_cold | 1.98 to 2.53 us | met |
| latch_sine_neg | 0.04 to 9 us | 2.53 us | ss_cold | 1.90 to 2.53 us | met |
| latch_mismatch, 40 samples at tt | 0.04 to 9 us | 2.72 us | tt | 2.14 to 2.72 us | met |
| train_flags | 3 | 3 | every corner | | met |
| powerup_clamp | at most 10 uA | 0.69 uA | sf | | met |
| step_flag | no flag | 0 | every corner | | met |
| step_clamp | at most 10 uA | 0.013 uA | ff_hot | | met |
| powerup_clear, ramps of 1, 10 and 100 us | at most 20 us | 15.8 us | ss_cold, 1 us ramp | 7.7 to 15.8 us (1 us ramp) | met |
| powerup_clear_mismatch, 40 samples at tt | at most 20 us | 11.6 us | tt sample 18, 1 us ramp | | met |
| idle_current | at most 0.4 uA | 0.071 uA | tt | | met |
| leakage_ratio | at least 10 | 1455 | ff_hot | | met |
| capture_count | 3 | 3 | every corner | | met |
| model_agreement, model against transistors on the 1 V spike | at most 25 % | 9.98 % | fs | 0.80 to 9.98 % | met (model against the circuit above) |
| model_burst, capture count of the 75-pulse burst, model | 75 | 75 | every corner | | met (model only) |
| logic_bench, logic_reset | 0 | 0 | | | met (RTL in Icarus, section 6) |
| flow_setup, flow_hold, flow_violations | slack at least 0, no violation | 13.443 ns setup, 0.095 ns hold, 0 violations | slow and fast Liberty | | met (routed layout, section 6) |
| detect_small_spike (stretch) | flag asserted | 0 | tt | | missed, gates nothing |
| latch_ratio (stretch, below 20) | | 1.37 | | | met (signoff prints the goal without a bound) |

powerup_clear is read from the time at which the source, not the loaded pins, reaches 1.62 V (design review, case 22). The measurement from the pins gave 12.07 us at ss_cold before that change and before the converter was fitted. The model rows compare the Verilog-A model, which has no converter yet, with the circuit above, and section 7 gives their figures. doc/datasheet.md gives every row with its minimum, typical and maximum over the corners, with the netlist each comes from.

The logic, flow and capture rows above are of the capture block with the event of section 6, a rise of the flag or of any code bit.

The project's own rows for the converter are given in the next table, from the same run at the five corners.

| Rows | Limit | Figures | Status |
|---|---|---|---|
| up0_spike_v, up0_eft_v, threshold excursion | 0.45 to 0.65 V | 0.517 to 0.586 V | met |
| up1_spike_v, up1_eft_v | 0.70 to 0.85 V | 0.729 to 0.813 V | met |
| up2_spike_v, up2_eft_v | 1.00 to 1.25 V | 1.066 to 1.170 V | met |
| dn0_spike_v, dn0_eft_v | 0.45 to 0.75 V | 0.567 to 0.686 V | met |
| dn1_spike_v, dn1_eft_v | 0.90 to 1.30 V | 0.974 to 1.241 V | met |
| dn2_spike_v, dn2_eft_v | 1.50 to 2.10 V | 1.670 to 2.034 V | met |
| up_code in spike, expo_pos, expo_neg | 2, 3 and 0 | 2, 3 and 0 at every corner | met |
| dn_code in spike and expo_neg | 0 and 3 | 0 and 3 at every corner | met |
| dn_code_expo_pos | 0 | 0 at every corner | met |
| up_code and dn_code in the step | 0 | 0 | met |
| up_code_idle | 0 | 0 | met |
| dn_code_idle | 0 | 0 at every corner | met |
| up_code on the 1, 10 and 100 us ramps, dn_code on the 100 us ramp | 0 | 0 | met |
| code_clear_powerup, every bit low after the source reaches 1.62 V | at most 20 us | 0 us: no code bit sets on any ramp at any corner | met |
| code_clear in the six stress benches, from the stress start | at most 9 us | 2.77 us (fs, +5 V pulse) | met |
| code_bubble in the six stress benches and the train | at most 20 ns | 0 ns | met |
| up_code_mismatch, 40 samples of the spike at tt | 2 | 2 in every sample | met |
| train_up1_rises | 3 | 3 | met |
| gate_low, least V(node) - V(vss) of rc and every converter node, four large stresses | at least -3.6 V | -3.20 V (ff_hot, -6 V pulse) | met |
| gate_high, greatest V(node) - V(vss) | at most 2.0 V | 1.88 V (fs, +5 V pulse) | met |
| well_reverse, least reverse bias of the dn p-well junctions | at least 0 V | 0.44 V (ss_cold, -6 V pulse) | met |
| capture_level_up, capture_level_dn, capture_level_bubble | 2, 0 and 0 | 2, 0 and 0 | met |
| dip_v, the dip bench's excursion at the pins | 1.33 to 1.47 V | 1.391 to 1.392 V | met |
| dn_code_dip, up_code_dip | 2 and 0 | 2 and 0 at every corner | met |
| dn_code_dip_mismatch, 40 samples of the dip at tt | 2 | 2 in every sample | met |
| code_clear_dip, code_bubble_dip | at most 9 us, at most 20 ns | 1.75 us (ss_cold), 0.008 ns (fs) | met |
| recovery_flag_pulse, _spike, _second_pulse | 1 each | 1 each at every corner | met |
| recovery_up_code_spike, recovery_dn_code_spike | 2 and 0 | 2 and 0 at every corner | met |
| recovery_dn_code_dip, recovery_up_code_dip | 2 and 0 | 2 and 0 at every corner | met |
| code_clear_recovery, code_bubble_recovery | at most 9 us, at most 20 ns | 1.76 us (ss_cold), 0.009 ns (fs) | met |
| bias_back_recovery, slowest return of a bias or CR node after an event | at most 10 us | 7.17 us (ss_cold; 3.13 us at ff_hot) | met |
| capture_dip_first, _count, _sticky, _level_up, _level_dn, _level_bubble | 1, 2, at least 1, 2, 2, 0 | 1, 2, 1, 2, 2, 0 at every corner | met |

The project adds rows of its own for the bias leg and the clamp, at every corner, from the same run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| bias_current, bias leg current I_B | at most 100 nA | 73.6 nA | ff_hot (36.5 nA at ss_cold) |
| idle_current_ss_cold, static current at the lowest supply | at most 0.4 uA | 0.045 uA | ss_cold |
| clamp_conducts_expo_pos, peak clamp current in the +5 V pulse | at least 20 mA | 37.6 mA | ff_hot |
| pin_peak_expo_pos, peak V(vdd) - V(vss) in the +5 V pulse | at most 4 V | 3.61 V | ff_hot |
| clamp_settles_expo_pos, pin peak-to-peak 20 to 50 ns into the +5 V pulse | at most 0.1 V | 0.050 V | ff_hot |
| clamp_release_expo_pos, _expo_neg, _sine_pos, _sine_neg, clamp on after the stress | at most 0.3 us | 0 us | every corner |

The converter draws about 14.3 nA at tt. The idle bench read 0.0712 uA with it in the run above, and 0.0569 uA on a scratch copy of the top level in which each converter cell was replaced by a buffer with its input tied low (`signoff sim signoff/havel.toml idle --corner tt --samples 0`, extracted core, 2026-12-24, before the repair of the dn channels, which changed no block outside the converter). Its budget is 20 nA. rc's coupling, which the converter's load on the pins must not cut by more than 2 %, is 0.978 at tt and 0.977 at ff_hot in the model bench of the run above.

Before the converter, the spike, step, powerup, leakage and idle benches were also run at eleven crossings of process, supply, temperature and passives (`make crossings`, 2026-12-24, extracted core), and signoff reported every row that they judge as met at each one. The longest latch time there was 3.10 us (ff transistors with high R and C at 70 C). doc/crossings.rst gives the figures. The crossings have not been run again with the converter fitted.

Eight planted faults show that the sign-off catches slips in the circuit, the layout and the logic. tests/faults/rc_load_unit.patch enters the top level's rc wire load in pF instead of fF, and detect_spike fails. tests/faults/layout_drain_via.patch leaves out the via on each pfet drain of the inverter stages and rebuilds the GDS, and LVS fails. tests/faults/ca_side_as_area.patch draws C_a 16 um square instead of 4 um, in the latch's schematic and layout script alike (LVS still matches), and rebuilds the GDS. Node a then carries about 0.6 pF, a 1 V spike no longer sets the latch, and model_burst fails because the model fitted to that latch counts none of the 75 pulses. tests/faults/count_wraps.patch leaves the saturation check out of the capture counter, and logic_bench fails. tests/faults/level_from_sync.patch sets the capture's level register from the synchronised code bits instead of their rises (section 6.1), and logic_bench fails. The three converter faults edit a cell's schematic and the layout script alike and rebuild the GDS, since the benches simulate the drawn converter. tests/faults/up_filter_on_node_a.patch wires an up channel's 40 fF filter capacitor from node a to vss instead of from q, so node a no longer rides the supply, and up_code_expo_neg fails. tests/faults/dn_node_a_on_vss.patch wires C_a of the dn latch from node a to vss instead of to vdd, so node a lags the supply's rise, and dn_code_idle fails. tests/faults/dn1_rest_on_vg.patch lands d1's resistor on the vg bus instead of the vss rail in havel_dn_att1, so the dn1 detector loses its rest bias, and the dip bench reads dn = 1 (dn_code_dip). A single 2 um unit left out of d1's array moves dn1's threshold by about 17 mV and was caught by no row at any corner (doc/notes/converter_layout_fault.rst). In the run of section 2 the patched copy of each of the seven faults of signoff/havel.toml failed its row at every corner it ran: model_burst read 0 (ca_side_as_area), detect_spike 0 (rc_load_unit), up_code_expo_neg 3 (up_filter_on_node_a), dn_code_idle 3 (dn_node_a_on_vss) and dn_code_dip 1 (dn1_rest_on_vg) at all five corners, and logic_bench 517 and 1005 failures (count_wraps and level_from_sync), and signoff/havel_core.toml reported layout_drain_via as caught.

Every item that is not met or not built yet is listed in signoff/pending, which CI prints. One of them is judged by no row: in the 40 mismatch samples of the spike at tt the up code is not a thermometer code for up to 306 ns, and for more than 20 ns in 18 of them (the run of section 2), because a set up channel holds no lower bit as a dn channel does, and code_bubble_spike judges the nominal run only.

## 3 Cells

The table gives the leaf cells, one hand-written SPICE subcircuit each in cells/. The top level `havel` (ports vdd vss flag up0 up1 up2 dn0 dn1 dn2) is in cells/havel.spice and is included by every bench. It also holds the estimated loads of the wires between blocks. The fixture loads the flag and each code bit with a sky130_fd_sc_hd__dfrtp_1 D pin and 10 fF.

| Cell | Ports | Contents | Drawn |
|---|---|---|---|
| havel_timer | vdd vss rc | C_T 2.05 pF cap_mim_m3_1, R_T 0.42 Mohm res_high_po (1.04 us at tt) | yes |
| havel_clamp_driver | vdd vss rc gate | two inverters, first stage trips at 0.76 V (tt, 1.8 V); 1 pF MIM from vdd to the gate | yes |
| havel_clamp | vdd vss gate | nfet_01v8, 1000/0.15 um in 200 fingers | no, schematic |
| havel_input_inv | vdd vss rc rcb | one inverter, 0.81 V threshold (tt) | yes |
| havel_latch | vdd vss rc rcb q vbp | Mn1 (two units), Mn2, Mp1, Mp2, feedback pfet, MPB with R_B 17 Mohm, C_a 32 fF; vbp is exported to the converter | yes |
| havel_buffer | vdd vss q flag | two inverters, also the output buffer of each code bit | yes |
| havel_up_bias | vdd vss vbp vref sg | detector replica in weak inversion that sets vref (0.33 V at tt), and the supply-good node sg | yes |
| havel_up_divider | vdd vss vref u0 u1 u2 | three attenuators of 2 um MIM units (alpha 0.88, 0.63, 0.44), each node on vref through 0.65 Mohm | yes |
| havel_up_channel | vdd vss vbp sg u q | 2/0.18 um detector with a cascode on sg, latch with a 46 kohm contest resistor, Mp1 from vbp | yes |
| havel_dn_att0 | vdd vss d0 | attenuator of 2 um MIM units (alpha 0.87), d0 on vss through 0.93 Mohm | yes |
| havel_dn_att1, _att2 | vdd vss vg d g | two attenuators of 2 um MIM units each: d (alpha 0.64 and 0.86) on vss and g (alpha 0.20 and 0.64) on vg, through 0.50 and 0.30 Mohm | yes |
| havel_dn_bias | vdd vss vbp vg | rest level of the dn detectors' gates from a 96-fold replica fed with 2.5 nA through a vdd-gated nfet | yes |
| havel_dn_latch | vdd vss vbp g d q qn1 qn2 | 8/0.15 um nfet in an isolated p-well whose body is d, C_a 8 fF from node a to vdd, Mp1 of three units, latch with a kick capacitor, two copies of Mp2 that hold the bits below | yes |
| havel_capture | clk rst_n flag clear up[2:0] dn[2:0] sticky count[7:0] level_up[2:0] level_dn[2:0] | SystemVerilog, rtl/havel_capture.sv | logic |

Device sizes come from the gm/ID tables that havel/gmid.py builds from ngspice sweeps (build/gmid/summary.txt); the reason for each size is given beside the device.

## 4 Level converter

The converter grades the peak excursion of V(vdd) - V(vss) from its nominal value at the pins, which is what the digital domain sees. Each bit's threshold must lie in its window at every corner, for the spike shape (0.5 ns edges, 2 ns at half height) and for the EFT shape (5 ns rise, 50 ns decay) alike. Because the windows do not overlap, each code is monotonic in the excursion. Overshoot is graded below about 1.3 V, where the clamp starts to hold the pins. The converter's eight blocks are drawn, 14,353 um2 with its three up channels, three dn latches and six code buffers (section 5), and every figure of this section comes from their extraction, with the estimated wire loads between blocks of cells/havel.spice.

The table gives the windows and the thresholds that the levels bench found in the run of section 2 (extracted core and converter, schematic clamp), as the excursion at the pins, for the spike shape and then the EFT shape.

| Bit | Window | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| up0 | 0.45 to 0.65 V overshoot | 0.578, 0.538 | 0.561, 0.517 | 0.586, 0.544 | 0.572, 0.531 | 0.584, 0.545 |
| up1 | 0.70 to 0.85 V overshoot | 0.804, 0.763 | 0.785, 0.729 | 0.801, 0.777 | 0.794, 0.754 | 0.813, 0.773 |
| up2 | 1.00 to 1.25 V overshoot | 1.160, 1.112 | 1.140, 1.066 | 1.167, 1.130 | 1.141, 1.094 | 1.170, 1.122 |
| dn0 | 0.45 to 0.75 V dip | 0.651, 0.643 | 0.659, 0.567 | 0.655, 0.686 | 0.652, 0.622 | 0.661, 0.654 |
| dn1 | 0.90 to 1.30 V dip | 1.221, 1.039 | 1.241, 0.974 | 1.194, 1.163 | 1.218, 0.987 | 1.223, 1.095 |
| dn2 | 1.50 to 2.10 V dip | 1.993, 1.731 | 2.034, 1.785 | 1.875, 1.670 | 1.923, 1.731 | 2.019, 1.714 |

The drawn converter moved the thresholds by up to 0.10 V from those of the converter as schematic (the run of e5104ab), dn2's spike thresholds most. The unit counts were re-trimmed on the extraction, and every threshold keeps at least 0.029 V to its window's edge (up1's EFT threshold at ss_cold); doc/notes/attenuator_counts.rst gives the steps.

The next table gives the codes that the stresses of the specification produced in the same run. The excursions are read at the pins at tt with the converter fitted. Its capacitance on the pins lowers the 1 V spike's overshoot to 0.92 V, from 0.96 V with the detector alone (design review, case 20).

| Stress | Excursion at tt | up | dn |
|---|---|---|---|
| 1 V spike | 0.92 V overshoot | 2 at every corner | 0 |
| 0.3 V spike | 0.29 V overshoot | 0 | 0 |
| 150 mV step and its return | 0.15 V | 0 | 0 |
| +5 V exponential pulse | 1.61 V overshoot, clamped | 3 at every corner | 0 |
| -6 V exponential pulse | 3.22 V dip, reversed supply | 0 | 3 at every corner |
| positive damped sinusoid | 1.23 V overshoot, 0.96 V dip | 3 | 2, and 1 at ff_hot and fs |
| negative damped sinusoid | 0.93 V overshoot, 1.57 V dip | 0, and 2 at ff_hot | 2 |
| three spikes 10 us apart | 0.92 V overshoot each | 2, with three rises of up1 | 0 |
| dip of the spike's shape (dip bench) | 1.40 V dip | 0 | 2 at every corner and in 40 mismatch samples at tt |
| recovery bench: spike and dip each 10 us after a -6 V pulse | 0.92 V overshoot, 1.40 V dip | 2 for the spike | 2 for the dip, 3 for each pulse |

The sinusoids are graded on both of their half-waves. Each corner runs on its own nominal supply (1.62 V at ss_cold, 1.98 V at ff_hot), so the same source gives a different excursion at each corner. The sinusoid's codes are printed by the benches and judged by no row. The positive sinusoid's 0.96 V dip lies inside dn1's window, where either code is correct, and so does the negative sinusoid's 1.57 V dip inside dn2's.

### 4.1 Up channels

The three up nodes u0 to u2 rest on vref through 0.65 Mohm each, and move by alpha times the overshoot. vref is the gate level of a wide replica of the detector in deep weak inversion (0.22 nA/um), so each detector trips a fixed gap of 0.42 to 0.44 V above vref over the corners, free of the nfet's threshold spread (doc/notes/up_threshold_tracking.rst). The alphas (0.88, 0.62 and 0.43) are that gap over each window's centre, trimmed on the levels bench. The time constant of about 130 ns takes about 3 % more off the EFT's peak than off the spike's, which offsets the latch's need for more drive in the 2 ns spike. No up node carries a junction.

The detector sinks the contest current of a 46 kohm resistor that holds node a at vdd. When node a falls by about Mp2's threshold, Mp2 turns the switch off, and node a falls to vss. Mp1 (two 1/2 units of MPB in series, 6.2 nA at tt, mirrored from the main bias leg's vbp) then charges node a, and the bit clears after 1.73 to 1.76 us (up_channel block bench at tt, ss_cold and ff_hot, extracted). The drawn channel's node a carries 2.6 fF of wiring, which the schematic's 1.0 to 1.1 us did not (doc/notes/up_channel_node_a_wiring.rst). Node a has no timing capacitor of its own. 93 % of its capacitance returns to vdd, so node a rides the supply through a collapse, and only its own detector can set the channel (design review, case 18). q carries a 40 fF filter capacitor, which keeps a node a dip just under the threshold from reaching the buffer.

Each detector's cascode is gated by the supply-good node sg, which the up bias pulls to vdd through a 1/2 unit of MPB. A collapse drags sg down with vdd, and after a fast power-up vbp stays at vdd for several us, so sg stays low and the up channels are blind. This covers the overshoot of the up nodes when the supply returns. vref's feed reaches it through a diode-connected nfet, so that a supply reversal cannot drain vref through the feed's drain junction. After a copy of the -6 V pulse's supply, vref is back within 10 mV of its rest level in 0.41 to 0.53 us and sg in 3.3 to 7.1 us (up_bias block bench at tt, ss_cold and ff_hot, extracted, the run of section 2). The recovery bench of the same run reads up = 2 for a 1 V spike 10 us after the pulse at every corner (section 4.3).

### 4.2 Dn channels

Each dn detector is an 8/0.15 um nfet in an isolated p-well (deep n-well on vdd) whose body and source are its dn node d0, d1 or d2, so no dn node carries a junction to the substrate (design review, case 19). The d nodes rest on vss through their R, and a dip pulls each below vss by alpha times the dip: 0.87, 0.64 and 0.86 for a 0.2 V step of the supply with a 0.5 ns edge at tt (attenuator block benches, extracted, with the fixture's junctions, the run of section 2). Every alpha is 0.5 or more, so the p-well junction stays reversed in the -6 V pulse (design review, case 30). The detector conducts when its gate rises above its d node by its threshold.

The gates rest on vg_dn, the gate level of a 96-fold replica of the detector at its length, fed with 2.5 nA from the main bias leg: 0.200 V at tt, 0.250 V at ss_cold and 0.138 V at ff_hot, about 0.43 V under the nfet's threshold (dn_bias block bench, extracted). dn0's gate is on vg_dn itself. dn1's and dn2's gates are on g1 and g2, nodes of attenuators of their own (alpha 0.20 and 0.64) that rest on vg_dn through the same R as their d node, so each of these detectors sees the difference of two nodes, and each threshold is the replica's gap over a difference of alphas (0.44 for dn1, 0.22 for dn2, held by the rows dn_att1_split and dn_att2_split). The nfet's threshold spread then moves vg_dn with it and leaves the thresholds (design review, case 27). The replica's feed reaches vg_dn through an nfet gated by vdd, which is off while the supply is reversed, so the feed's drain junction cannot drain vg_dn (case 33). After a copy of the -6 V pulse's supply vg_dn is back within 10 mV in 0.40 to 0.51 us (dn_bias block bench at tt, ss_cold and ff_hot).

Node a carries C_a, 8 fF of MIM to vdd, so it rides the supply and only the detector can set the channel (case 26). When the detector pulls node a down, q rises and the inverted q pulls node a further down through a kick capacitor, so a tripped channel stays set for its latch time. Mp1 (three 1/2 units of MPB in parallel, about 31 nA at tt) then charges node a, and the bit clears after its latch time (section 5's block rows). Node a carries about 6.5 fF of wiring beside C_a and the kick capacitor in the extracted cell, and one unit left 4.5 to 6 us (doc/notes/dn_latch_layout.rst). Each channel also carries a copy of its Mp2 onto q of every lower channel, so a lower bit clears with the higher ones or after them, and the dn code stays a thermometer code as it clears (case 29). In the -6 V pulse the detectors pull each node a down while the supply is reversed, and C_a carries that deficit back up with vdd, so the pulse reads dn = 3.

The p-well to deep n-well junction of each detector is an element of the benches' fixture on the top level's nets xdut.d0 to xdut.d2, outside every cell, so that LVS and a later extraction of the macro keep it (case 32). Magic extracts only 1.55 fF of it, as a linear capacitor in the dn latch's netlist, and the fixture carries the other 11.0 fF at zero bias, sized from the drawn well as section 5 describes. It is entered as the drain junction of an off pfet because the kit's diode model stalls ngspice's transient (doc/notes/dn_pwell_diode.rst). The well_reverse rows read its bias as V(vdd) - V(node).

doc/notes/dn_false_codes.rst records the dn rows that were missed before this repair, the changes tried first, and what each change of the repair did.

### 4.3 Dip and recovery

The dip bench (benches/dip.sp) pulls VDD down by a dip of the spike's shape from a source of -1.44 V, which gives 1.40 V at the pins, between dn1's and dn2's windows; a row bounds that excursion to 1.33 to 1.47 V so that the stimulus stays in the gap. It reads dn = 2 and up = 0 at every corner and in 40 mismatch samples at tt, with 1.391 to 1.392 V at the pins (the run of section 2, extracted core and converter). The dip raises no flag, because the flag's collapse threshold is near 2 V (design review, case 35); the capture's event reaches firmware instead (section 6).

The recovery bench (benches/recovery.sp) runs the -6 V pulse at 1 us, the 1 V spike at 11 us, the -6 V pulse again at 21 us and the dip at 31 us, so that the spike and the dip come one burst period after a supply reversal. It reads the flags, up code and dn code in each event's window, and bias_back_us, the longest time from an event's start until any of twelve nodes (vbp, vref_up, sg_up, vg_dn, u0 to u2, d0 to d2, g1, g2) is back within 10 mV of its level before the first event; a node still out of that band at the next event gives no figure. Its rows ask a flag for each pulse and for the spike, up = 2 for the spike, dn = 2 for the dip and bias_back_us of at most 10 us, at every corner (cases 33 and 36). In the run of section 2 each row was met at every corner, and bias_back_us read 3.13 (ff_hot) to 7.17 us (ss_cold). The up_bias block bench of the same run puts sg's return at 7.09 us at ss_cold, so the up channels' sg, which the up bias keeps low while the up nodes settle, sets it (section 4.1).

### 4.4 Benches

The command bench levels (havel/levels.py) finds each bit's threshold at each corner, once with the spike shape and once with the EFT shape, through the 50 ohm fixture. It runs one ngspice deck a corner, in which every bit is searched by eight steps of bisection over the source amplitude within a bracket shared by the bits of one code, and prints the excursion at the pins at each threshold (up0_spike_v to dn2_eft_v) and the source amplitude (up0_spike_source_v and so on). It took 114 to 139 s a corner in the run of section 2, read from the times of its run folder's files. Every other bench prints up_code and dn_code, the highest thermometer value reached after the stress starts (from t = 0 in the idle bench), code_bubble_ns, the longest time that a code is not a thermometer code, and code_clear_us, the time from the stress start until every bit is low again. The power-up bench prints its codes for each ramp, and the train bench counts the rises of up1. The four large stresses also print gate_min_v and gate_max_v over rc and every converter node, and well_reverse_v. The dip and recovery benches are described in section 4.3.

## 5 Layout

layout/havel_layout.py draws the detector's five core blocks and the converter's eight with gdstk, each as its own top cell in build/gds/ (`make layout`). The clamp array is not drawn yet, and neither is the top level, so the wiring between blocks is still the estimate in cells/havel.spice. The latch carries vbp as a pin for the converter. Every block passes DRC in KLayout and Magic and matches its schematic in netgen, in `signoff run signoff/havel_core.toml` in the run of section 2. The kit's KLayout deck that signoff runs has no rule that diffusion and tap lie under nsdm or psdm (design rule n/psdm.9). In every block's GDS of `make layout` they do, by a KLayout region check (diffusion and tap less both implants) run once on 2026-12-26 outside CI. The run of section 2 took a GDS of havel_dn_bias in which one tap joint, 0.075 by 0.035 um where its left tap column meets the rail's tap, lay outside psdm; `signoff extract` gives the block the same netlist, line for line, with that joint in its implant (2026-12-26), so the figures of that run stand. The table gives the area of each block from the same run. The converter's total counts each block as often as the top level places it (three up channels, three dn latches and six code buffers) and leaves out the wiring between blocks.

| Block | Area (um2) |
|---|---|
| havel_timer | 1,912 |
| havel_clamp_driver | 705 |
| havel_input_inv | 51 |
| havel_latch | 17,416 |
| havel_buffer | 26 |
| Core total, against the budget of 60,000 | 20,111 |
| havel_up_bias | 478 |
| havel_up_divider | 4,214 |
| havel_up_channel (three placed) | 333 |
| havel_dn_att0 | 1,922 |
| havel_dn_att1 | 2,752 |
| havel_dn_att2 | 2,396 |
| havel_dn_bias | 526 |
| havel_dn_latch (three placed) | 304 |
| Converter total with six code buffers, against the budget of 20,000 | 14,353 |

R_B takes most of the core's area. It is 18 mm of 0.35 um res_high_po, drawn as 120 straight segments of 150 um in series over an n-well tied to vdd, and fills about 15,700 um2 of the latch. C_T (32 um square) and the driver's 1 pF gate capacitor (22 um square) take most of the rest. In the latch the five MPB units and the two Mp1 units sit in one row in the order D B B A B A B B D (A for Mp1, B for MPB, D a dummy on vdd), so that both share a centroid at the row's centre. Every MOS lies within about 5 um of a substrate or well tap, and the tall ones (the input inverter's 12 um pfet and the 10 um square C_vbp) have a tap column beside them.

In the converter the attenuators take most of the area, more than half of it in their resistor banks of straight res_high_po segments over field oxide, whose body is vss so that no CR node carries a junction. Every attenuator capacitor is a count of one unit, a 2 um square MIM with its top plate on the node, on a met3 bottom plate shared by the units of one rail, so each alpha follows the counts and not the edge, which moves a unit's capacitance by -19 to +22 % over the cap corners. The counts are in section 4 and beside each capacitor in its cell. The two replicas are drawn as fingers of their detector's own width and in its orientation: vref's as eight 2/0.25 um fingers (its length is 0.25 um against the up detector's 0.18 um on purpose, as havel_up_bias says) and vg_dn's as 24 fingers of 32/0.15 um, four times the dn detector's width each. Fingers of the detector's own 8 um made 96 devices, which took about a third of each bench's simulation time (spike deck at tt). The up channel and the dn latch are each one cell with its rails across the whole width, made to be placed three times side by side in one orientation. Each dn detector sits in a p-well of 1.41 by 9.15 um, the hole of an n-well ring on vdd over a deep n-well, tapped to its d node, which is also the detector's source.

Magic extracts that p-well as the detector's body node and carries only a linear 120 aF/um2 from the p-well to the deep n-well (1.55 fF), with no junction device (doc/notes/dn_pwell_extraction.rst, design review, case 32). The benches' fixture carries the rest of the junction on each d net, as section 4.2 describes. layout/pwell_figures.py reads the drawn p-well (12.90 um2 and 21.12 um of edge), takes the kit's pw2dn junction at tt for that area and edge (12.55 fF at zero bias), subtracts what Magic already extracts, and sizes the fixture's pfet drain for the remaining 11.0 fF. The figures are an estimate at zero bias, at tt.

The first picture shows every drawn block at one scale, the core's five and the three up channels and three dn latches in the top row and the rest of the converter below. It is no placement of the macro. The pictures after it show each block at its own scale. layout/plot_layout.py draws them from the GDS (`make pictures`).

![havel_blocks](doc/img/havel_blocks.png)
![havel_latch](doc/img/havel_latch.png)
![havel_timer](doc/img/havel_timer.png)
![havel_clamp_driver](doc/img/havel_clamp_driver.png)
![havel_input_inv](doc/img/havel_input_inv.png)
![havel_buffer](doc/img/havel_buffer.png)
![havel_up_bias](doc/img/havel_up_bias.png)
![havel_up_divider](doc/img/havel_up_divider.png)
![havel_up_channel](doc/img/havel_up_channel.png)
![havel_dn_att0](doc/img/havel_dn_att0.png)
![havel_dn_att1](doc/img/havel_dn_att1.png)
![havel_dn_att2](doc/img/havel_dn_att2.png)
![havel_dn_bias](doc/img/havel_dn_bias.png)
![havel_dn_latch](doc/img/havel_dn_latch.png)

signoff/havel_core.toml checks the drawn blocks on their own. Each block has one row of the project's, from a deck in benches/blocks/ that drives it through a source resistance and loads it with its next stage. The attenuator benches load each attenuator with the whole top level and the fixture, so that the detectors, the wiring estimates and the p-well junctions are on its nodes, and the bias benches drive the supply with a copy of the pins' supply in the -6 V pulse. Each converter row's bounds come from what the top level needs of the block (the threshold windows, the burst period, the code bit's span), as the comment above each row says. The table gives their figures from the run of section 2 on the extracted blocks, at tt, ss_cold and ff_hot.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| timer_tau, rc's time constant with its loads | 0.7 to 1.4 us | 1.04 us | 1.26 us | 0.84 us |
| driver_delay, rc to clamp gate into the 1000 um array | at most 20 ns | 11.5 ns | 17.6 ns | 9.0 ns |
| inverter_margin, inverter threshold above the latch's set level | at least 0.1 V | 0.240 V | 0.105 V | 0.459 V |
| latch_time, q high after the rc pulse of a 1 V spike | 0.3 to 3 us | 2.21 us | 2.48 us | 1.87 us |
| buffer_delay, q to flag on the set edge | at most 1 ns | 0.18 ns | 0.26 ns | 0.13 ns |
| up_bias_back, vref and sg back within 10 mV after the -6 V pulse's supply | at most 10 us | 4.80 us | 7.09 us | 3.32 us |
| up_divider_alpha, alpha of u1 | 0.60 to 0.66 | 0.628 | 0.636 | 0.618 |
| up_latch_time, up channel's q high after a 2 ns, 1 V pulse on u | 0.3 to 3 us | 1.76 us | 1.76 us | 1.73 us |
| dn_att0_alpha, alpha of d0 | at least 0.76 | 0.870 | 0.875 | 0.864 |
| dn_att1_split, alpha of d1 less alpha of g1 | 0.409 to 0.456 | 0.441 | 0.444 | 0.437 |
| dn_att2_split, alpha of d2 less alpha of g2 | 0.209 to 0.236 | 0.221 | 0.223 | 0.219 |
| dn_bias_back, vg back within 10 mV after the -6 V pulse's supply | at most 10 us | 0.46 us | 0.51 us | 0.40 us |
| dn_latch_time, dn channel's q high after a 2 ns pulse of d 1 V below its gate | 0.3 to 3 us | 1.63 us | 2.15 us | 1.24 us |

## 6 Capture logic

havel_capture (rtl/havel_capture.sv) runs on the 50 MHz clock of the digital domain. The flag and the converter's thermometer codes up[2:0] (overshoot) and dn[2:0] (dip) are asynchronous, and each of the seven inputs passes its own two-stage synchroniser and rise detector. An event sets sticky and adds one to count, which saturates at 255. It appears on the outputs 40 to 60 ns after its input goes high.

An event is a rise of the flag or of any code bit. The first rise opens a merge window of three cycles, and a rise of another input in those cycles belongs to the same disturbance, so a spike with its up bits, or a -6 V pulse with its dn bits, counts once. An input that rises a second time starts a new event, even inside the window. A dip that raises dn bits and no flag is counted (design review, cases 34 and 35). The rises of one disturbance lay within 1.40 ns of each other in the spike, +5 V, -6 V and dip runs at tt, ss_cold and ff_hot (spike, expo_pos, expo_neg and capture_dip benches, schematic converter, extracted core, 2026-12-24), and the window holds spreads up to 40 ns with a metastable sample. The note "Capture event and its merge window" gives the spreads and the reasons for the window.

An event in the same cycle as clear is kept, so count reads 1 afterwards. A merged rise is never counted, even after a clear, because its disturbance has been counted once. Reset is asserted asynchronously and released through a two-stage synchroniser, which leaves every input synchroniser and the window at 0, so an input that is already high at the release counts as one rise, and inputs high together make one event.

A code bit's rise also sets its bit of the level register, which clear empties together with sticky and count. As for the event, a rise in the clear cycle is kept. A bit is set by a rise and never by a high level, so a clear written while a code bit is still high leaves that bit cleared until its next rise (design review, case 21). Because the codes are thermometer codes, level_up and level_dn hold the highest level seen since the last clear.

The bits of one code rise within a few nanoseconds of each other and can be sampled on two successive clock edges, so their rises reach the register one cycle apart. A clear written in the cycle of the upper rise keeps that rise alone, and level_up then reads 010, for example. The highest set bit still gives the level of that disturbance.

The table gives the ports.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock of the digital domain |
| rst_n | in | reset, asserted asynchronously, released on the second rising clock edge after it goes high |
| flag | in | detector flag, asynchronous |
| clear | in | one-cycle firmware write, synchronous to clk |
| up[2:0] | in | overshoot code, thermometer, asynchronous |
| dn[2:0] | in | dip code, thermometer, asynchronous |
| sticky | out | set by an event, cleared by clear |
| count[7:0] | out | events since the last clear or reset, saturating at 255 |
| level_up[2:0] | out | up bits that rose since the last clear or reset |
| level_dn[2:0] | out | dn bits that rose since the last clear or reset |

### 6.1 Verification

The command bench logic (`make logic`) compiles two testbenches with Icarus Verilog and runs them. It fails when either does not compile, does not finish or does not print its figure.

rtl/tb/havel_capture_tb.sv drives the flag and the codes as the detector does and prints `failures`. A cycle model of the block, which merges rises by the same rule, checks sticky, count, level_up and level_dn at every falling clock edge and 1 ps into every reset. A second expectation, counted from the stimulus alone (every flag pulse or lone code pulse that a rising edge samples high is one event, and every sampled code pulse sets its code bit), is compared at quiet points. With a fixed seed the flag stimulus holds 200 pulses of 40 ns to 9 us (half of them under 200 ns) with low times of 40 ns to 3 us at random phases, pulses of 40 ns to 9 us starting 1 ps, 10 ns and 19.999 ns after a clock edge, three 100 kHz bursts of 75 flags (40 ns, 2.2 us and 9 us long), 203 pulses shorter than a clock period and three of exactly one period, 300 pulses for saturation, clear one cycle before, in and after the cycle of a rise, clear with the flag held high and with the flag low, 20 resets in the middle of a count at random phases, and a reset across a flag pulse. The code stimulus is listed below.

- Pulses of 40 ns to 5 us on each code bit alone, starting at the same three phases, and 20 pulses on each bit shorter than a clock period.
- 60 groups of one to four disturbances, each a flag pulse with an up code, a dn code or both. The bits of a code rise lowest first, spread over 0 to 5 ns (all at once in every fifth group), and each bit and the flag last their own 40 ns to 5 us. After each group the thermometer value of each register must equal the highest level of the group.
- Clear one cycle before, in and after the cycle of a rise, on every code bit.
- Clear 1 us into a 2 us pulse, on each code bit and on all six at once.
- Clear in the cycle of either of two code rises that arrive one cycle apart, for each adjacent pair of bits.
- A reset across code pulses. One bit falls and another rises while rst_n is low, and five bits are high at the release, which is one event.

The event merge has cases of its own.

- Each code bit alone, one event each.
- The flag with the codes of the spike (011), the -6 V pulse (dn 111) and the +5 V pulse (both 111), the codes 0, 0.3, 1.4 and 2 ns after the flag with a clock edge between them, one event each.
- A second input 0 to 4 cycles after the first, for four pairs of inputs: one event up to three cycles, two at four.
- Each input rising twice, two cycles apart, with another input merged between its rises: two events.
- Clear in the event's cycle, in the merged rise's cycle and one cycle later, with counts of 1, 0 and 0.
- Reset one cycle into a window, with a code bit high at the release: one event.

The bench fails when the model has seen no clear in an event's cycle, no clear without one, no event at 255, no reset with a count held, a code bit that never rose, no clear in a code rise cycle, no clear while a code bit was high, no clear between the rises of one code, no two bits of a code rising in one cycle or in successive cycles, no code bit high at reset release, no event of code bits alone, no event of the flag with code bits, no merged rise, no merged rise in the window's last cycle, no rise in the cycle after a window, no input rising twice in a window, or no clear in an event's cycle or a merged rise's cycle.

rtl/tb/havel_capture_reset_tb.sv prints `unknown_outputs`. With the clock running, flag, clear, up and dn are X only while rst_n is low, and take a level 3 ns before the release. One copy of the block is released with all inputs at 0, reset again and released with all at 1, and a second copy gets the two releases in the other order. Every output bit (sticky, count, level_up and level_dn) that is X or Z at a release and at each falling edge of the ten cycles after it is counted. doc/notes/reset_test_coverage.rst lists the missing resets that the test catches. A missing reset on flag_last or on risen (the record of the inputs that have risen in a merge window) cannot reach an output and is not caught.

The planted fault tests/faults/level_from_sync.patch ORs each code bit's synchronised level into the level register instead of its rise, so a clear written while a bit is high is undone one cycle later, and tests/faults/count_wraps.patch leaves out the counter's saturation. On scratch copies of the project at the event merge with each patch applied, `sh rtl/tb/run_logic.sh` printed failures = 1005 (level_from_sync) and 517 (count_wraps), each with unknown_outputs = 0, and the clean copy printed 0 and 0 (2026-12-24).

The capture bench (benches/capture.sp) runs the three-spike train on the whole circuit with the block in d_cosim. Besides count and sticky it prints level_up and level_dn, the number of set bits of each register at the end of the run, and level_bubble, which is 1 when either register holds a value that is not a thermometer code at any time point of the run. In the run of section 2 it printed count = 3, sticky = 1, level_up = 2, level_dn = 0 and level_bubble = 0 at every corner, and it printed the same with the event merge (`signoff sim signoff/havel.toml capture --corner C --samples 0` at the five corners, schematic converter, extracted core, 2026-12-24). The bench steps by at most 2 ns, because longer steps let the co-simulation see time run backwards (doc/notes/capture_time_reversal.rst).

The capture dip bench (benches/capture_dip.sp) runs the same circuit through a dip of the spike's shape from a source of -1.44 V (a 1.40 V dip at the pins, which raises no flag), and the 1 V spike 10 us later. It prints dip_count, the count just before the spike, and the figures of the capture bench at the end of the run. The table gives its rows and the figures of `signoff sim signoff/havel.toml capture_dip --corner C --samples 0` at each corner (schematic converter, extracted core, 2026-12-24). Every row was met, and no run logged a time reversal.

| Row | Limit | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| capture_dip_first, dip_count | 1 | 1 | 1 | 1 | 1 | 1 |
| capture_dip_count, count | 2 | 2 | 2 | 2 | 2 | 2 |
| capture_dip_sticky, sticky | at least 1 | 1 | 1 | 1 | 1 | 1 |
| capture_dip_level_up, level_up | 2 | 2 | 2 | 2 | 2 | 2 |
| capture_dip_level_dn, level_dn | 2 | 2 | 2 | 2 | 2 | 2 |
| capture_dip_level_bubble, level_bubble | at most 0 | 0 | 0 | 0 | 0 | 0 |

### 6.2 Layout flow

flow/run_flow.py (`make flow`, or the command bench flow) runs the stock OpenROAD flow of OpenROAD-flow-scripts on the sky130hd cells, on two threads, with its work in build/flow/. Synthesis reads the SystemVerilog with read_slang. Timing uses the kit's ss Liberty at 1.60 V and -40 C and ff Liberty at 1.95 V and -40 C (flow/config.mk), a derate of 0.95 early and 1.05 late on every delay, 0.25 ns of clock uncertainty and a hold margin of 0.1 ns for repair (flow/havel_capture.sdc). At 1.60 V the ss cells are slower at -40 C than at 100 C (13.49 against 13.73 ns of setup slack in OpenSTA on the block as first routed with the 100 C view, 2026-12-24), so the cold view is the slow corner. clear and the outputs leave 4 ns of the period to the firmware side. flag, up, dn and rst_n are false paths because each enters through a synchroniser, and the release of the internal reset is timed by recovery and removal checks. The script reads setup and hold slack from the flow's final metrics and the routing DRC errors and antenna nets from the detailed router's, and counts unrouted nets in the final DEF.

The table gives the figures of the capture logic with the event merge, from `signoff sim signoff/havel.toml logic --corner tt --samples 0` and the same for flow (2026-12-24). In the run of section 2, before the merge, they were 0, 0, 13.406 ns, 0.083 ns and 0.

| Row | Limit | Value |
|---|---|---|
| logic_bench, testbench failures | at most 0 | 0 |
| logic_reset, unknown output bits after reset release | at most 0 | 0 |
| flow_setup, worst setup slack at 50 MHz, slow and fast Liberty | at least 0 ns | 13.443 ns |
| flow_hold, worst hold slack, slow and fast Liberty | at least 0 ns | 0.095 ns |
| flow_violations, routing DRC errors, antenna nets and unrouted nets | at most 0 | 0 |

The table gives the routed block from the same flow run.

| Item | Value |
|---|---|
| Die | 70 x 70 um (4,900 um2), core 3,416 um2 |
| Cells, fill aside | 255, of 2,641.3 um2 (77 % of the core) |
| Flip-flops | 46 sky130_fd_sc_hd__dfrtp_1 and 1 dfrtp_4, 1,179.9 um2 |
| Port and repair buffers | 63, 625.6 um2 (24 on the ports, 35 for hold, 4 from placement) |
| Clock buffers and inverters | 5 and 3 |
| Tap cells | 46 |

Hold is the close figure. At the fast corner the flow puts 35 delay buffers on the short paths to reach its 0.1 ns margin, and routing leaves 0.095 ns. The event merge added nine flops (the window counter and the record of the inputs that have risen in it). At the earlier 60 x 60 um die, detailed placement then failed during clock tree synthesis, so the die grew to 70 x 70 um, where the 47 flops and their logic fill 77 % of the core. The flow's own DRC and LVS targets were not run, and signoff does not check the capture block's layout.

## 7 Behavioural model

models/havel.va is a Verilog-A model of the detector with the ports vdd, vss and flag, compiled by OpenVAF into build/model/havel.osdi (`make model`). rc, node a and q are continuous states, and every threshold is a smooth function, because OpenVAF is continuous-time only. The model holds these parts:

- rc is the CR high-pass of V(vdd, vss): C_T from vdd to rc, C_rc and R_T from rc to vss, with tau = R_T (C_T + C_rc) and the coupling C_T / (C_T + C_rc).
- Mn1 pulls node a down with a square law in rc above its threshold, softened below it, and loses its drain current as node a reaches vss.
- Node a obeys C_a dV/dt = I_P1 + I_fb - I_Mn1. It is coupled to vdd, to rc through Mn1's overlap, and to rc through Mn1's channel once rc passes the threshold. This coupling leaves node a below vss after a spike (0.21 V in the model and 0.18 V in the transistors at tt, the bench's spike decks rerun with node a written, 2026-12-24), and the charge from there makes most of the difference between C_a V_trip / I_P1 and the latch time.
- q follows a logistic step in V(vdd, a) at the trip level, and the flag follows q. Mfb's regeneration current I_fb is a logistic step in V(vdd, q), so Mn1 must beat I_P1 + I_fb to set the latch.
- Drain junctions let node a follow a collapsing supply down and stop one diode drop below vss, so the latch comes up set when vdd recovers.

The converter is not modelled yet. The model bench wraps the model in a subcircuit with the top level's ports, whose code bits are tied low through 1 kohm, so that the fixture and its loads are the same for the transistors and the model. The model bench (`model` in signoff/havel.toml, havel/model.py) fits the model afresh at each corner from short ngspice runs of the extracted blocks, read only through sources on ports and on the labelled nets a and rc. It then runs the top level on transistors and the model in the 50 ohm fixture of the stress benches, with the spike bench's 1 V spike (and the expo_neg bench's -6 V pulse, below), and prints latch_err_pct from the latch times that havel/measure.py reads. Last it runs the model with havel_capture in d_cosim through 75 spikes 10 us apart and prints burst_count. Each corner takes about 40 s. The table gives where each parameter comes from.

| Parameter | Run |
|---|---|
| tau, coupling | 150 mV supply step on the top level through 50 ohm, rc's decay from 60 % to 20 % of its peak and its peak over the step |
| C_T | 1 V/us supply ramp on the top level with rc held at vss, current in the holding source |
| Mn1 threshold and strength | DC sweep of rc on the latch with node a held at the trip level and q held high, square law through 10 uA and 100 uA |
| Mn1 turn-on width | chosen so that the model's Mn1 matches I_P1 + I_fb at the rc level where the transistors' does (the set level) |
| I_P1 | DC sweep of node a with rc at vss and q high, the constant current that charges node a from 0 to the trip level in the same time |
| C_a | 1 uA step into node a from below vss, with rc at vss and q high, time from 0 V to the trip level |
| Coupling of node a | 1 V ramps of vdd (with q and rcb) and of rc from -1 to 0 V and from 0 to 1 V, node a held at vss |
| Trip level and width | DC sweep of node a with q free into the output buffer, where the flag crosses half supply, and the slope of q there |
| I_fb and its turn-on | DC sweep of q with node a at the trip level |

The table below gives the main fitted values at each corner from the model bench of the run of section 2 (extracted core and converter, schematic clamp). C_a is node a's whole capacitance, of which the model puts the coupling on vdd and rc.

| Parameter | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| tau (us) | 1.04 | 1.26 | 0.84 | 1.04 | 1.04 |
| rc coupling | 0.978 | 0.982 | 0.977 | 0.978 | 0.978 |
| Mn1 threshold (V) | 0.579 | 0.619 | 0.528 | 0.548 | 0.610 |
| Mn1 strength (mA/V2) | 1.45 | 1.55 | 1.27 | 1.44 | 1.45 |
| I_P1 (nA) | 21.1 | 14.7 | 29.7 | 20.1 | 22.1 |
| C_a (fF) | 53.7 | 60.2 | 47.7 | 52.7 | 54.5 |
| Trip level, node a (V) | 0.744 | 0.495 | 1.042 | 0.672 | 0.820 |
| I_fb (uA) | 1.39 | 0.77 | 2.15 | 1.23 | 1.56 |
| Set level of rc (V) | 0.567 | 0.585 | 0.534 | 0.531 | 0.603 |

The next table compares the latch time after the 1 V spike and gives the burst count, from the same runs. The transistor figures are those of the circuit of section 2, and the model's come from the model alone.

| Corner | Transistors (us) | Model (us) | latch_err_pct | burst_count, model |
|---|---|---|---|---|
| tt | 2.344 | 2.362 | 0.80 | 75 |
| ss_cold | 2.561 | 2.815 | 9.93 | 75 |
| ff_hot | 1.948 | 1.865 | 4.25 | 75 |
| sf | 2.221 | 2.260 | 1.75 | 75 |
| fs | 2.237 | 2.460 | 9.98 | 75 |

With the converter drawn the transistors' latch time fell at every corner (2.670 to 2.561 us at ss_cold and 2.383 to 2.237 us at fs, against the run of e5104ab with the converter as schematic), while the model's fitted blocks, which hold no converter, gave the same model latch time. The error at ss_cold and fs rose from 5.4 and 3.2 % to 9.9 and 10.0 %, within the row's 25 %. The cause was not traced.

Over the 75-pulse burst the capture block counts every flag of the model at every corner. The sticky bit rises 1.05 us into the run, on the first flag after the synchroniser, and still reads 1 at the end of the burst, since no clear is written. These burst figures come from the model only. A 750 us burst on the transistors was not run.

The bench also prints the latch time after the -6 V exponential pulse of the expo_neg bench. The model comes up set there as the transistors do, but its latch time is 12 to 22 % short (1.87 us against 2.29 us at tt, the run of section 2). Node a starts its charge higher in the model (near 0 V against -0.13 V, 0.2 us after the pulse starts, tt, the bench's two decks rerun with node a written before the converter was fitted, 2026-12-24). The likely causes are that the model's coupling of node a to vdd is taken with Mp2 conducting, and that I_P1 is held constant while the bias leg recovers. No row judges this figure.

## 8 Operating notes

- The thin gates on rc and on the converter's nodes see V(node) - V(vss). In the -6 V pulse that reaches -3.13 V on rc at tt (-3.04 to -3.20 V over the corners, the least of rc and the converter nodes), and stays below the 1.98 V rating for 53 to 54 ns. At tt u0 reaches -2.52 V (about 16 ns below -1.98 V), d0 -2.68 V (33 ns), d2 -2.67 V (24 ns) and d1 -1.98 V (0.2 ns), and the other converter nodes, g1 and g2 among them, stay within -1.98 V. These figures were read from the expo_neg bench's waveforms of the run of section 2 (time below -1.98 V summed over the solver's steps), and the gate_low rows bound the stress at -3.6 V. Against ground rc swings to -4.43 V. A diode on rc would avoid the stress but discharge C_T and fire the clamp after the pulse (design review, case 5). The coupling capacitor takes the clamp gate to -2.2 V in the same pulse (tt, schematic, 2026-12-24, the expo_neg deck run alone with rc and the gate written, before the converter was fitted).
- The clamp gate is coupled to vdd by about 1 pF, so a fast supply edge turns the array on for its duration. The pin peaks at 3.2 to 3.6 V in the +5 V pulse with a 1 ns rise, where the driver alone let it reach 4.2 to 4.4 V (doc/notes/clamp_driver_ringing.rst).
- The clamp driver's first stage trips at 0.76 V on a 1.8 V supply and at 1.01 V on 2.8 V (tt, schematic). A 1 V spike lifts rc to about 0.98 V (tt), so the clamp stays off for it and conducts for the +5 V pulse.
- A fast power-up leaves the main latch set, because C_vbp holds vbp at vdd and only R_B pulls it down until MPB conducts. On a 1 us ramp the flag clears 7.3 to 15.0 us after the source reaches 1.62 V, and V(vdd) - V(vbp) settles within 10 mV of its final value 6.9 to 15.1 us after that point (ff_hot to ss_cold, run of section 2). Until then sg stays low and the up channels are blind, as they are for a few us after the -6 V pulse. The dn latches come up set on the 1 and 10 us ramps, and every code bit is low within 9.3 us of the source reaching 1.62 V. On the 100 us ramp the latch and the converter power up clear.
- While set, each channel latch draws its ratioed Mn2 current, so with the flag and six bits set the pins carry a few hundred uA and sag by tens of mV across the fixture. Power-up times are therefore read from the source in the deck, never from the loaded pins.
- A 0.3 V spike is not detected. It lifts rc by about 0.27 V, below the 0.57 V at which the latch sets (tt), and the 150 mV step immunity rules out a much lower set level. Three attempts are recorded in doc/notes/small_spike_attempts.rst.

## 9 Use

The project needs these tools on the PATH: ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog, Magic, netgen and KLayout (which signoff calls for DRC, extraction and LVS), Yosys and OpenROAD, Python 3.11 with gdstk and matplotlib from PyPI, and `signoff`, the project's sign-off command. OpenROAD-flow-scripts must lie in `$FLOW_HOME`. Only a last line of `SIGNOFF PASS` from signoff is signed off; `SIGNOFF OPEN` means that every failing item stands on the pending list.

Three commands do all the set-up and work. Each installs the pinned Python packages of requirements.txt first.

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables, the capture block for d_cosim, the model and the core layouts, then runs `signoff run` on every configuration in signoff/ |
| `make check` | what CI runs (`bash .ci/run`): pytest on the measurement, model and gm/ID code, then the sign-off, then prints signoff/pending |
| `make crossings` | outside CI: runs the spike, step, powerup, leakage and idle benches at each crossing corner of crossings/havel_crossings.toml (about 5 minutes) and writes doc/crossings.rst |

`make logic` runs the capture testbench and reset test, and `make flow` takes the capture block through the OpenROAD flow (about 75 s). Two more targets serve the layout. `make layout` draws the thirteen drawn blocks into build/gds/, and `make pictures` then writes a PNG of each, and one of all of them side by side, into doc/img/ with KLayout's Python module (the interpreter named by PYTHON_EXE). The PNGs are committed, and only that script writes them.

`make datasheet`, after `make`, draws the datasheet's plots into doc/img/ and writes its characteristics table and model table in doc/datasheet.md again, from the signoff runs in build/signoff/ (or those of another folder, `make datasheet RUN=folder`).

While designing, `signoff sim signoff/havel.toml BENCH --corner tt --samples 0` runs one bench at one corner. The threshold search takes about two minutes a corner (`signoff sim signoff/havel.toml levels --corner tt --samples 0`).

## 10 Files

| Path | Contents |
|---|---|
| cells/ | leaf subcircuits of the detector and the level converter, and the top level |
| benches/ | ngspice decks, one for each bench, and the shared 50 ohm fixture |
| benches/blocks/ | one deck for each drawn core block, run by signoff/havel_core.toml |
| havel/measure.py | waveform figures of the benches (the decks' post command) |
| havel/gmid.py | gm/ID tables from ngspice sweeps |
| havel/model.py | the model bench: block fits, agreement run and burst (the model bench's command) |
| havel/levels.py | the levels bench: threshold search of each code bit with the spike and EFT shapes (the levels bench's command) |
| havel/limits.py | rows and corners of the signoff configurations and their limits in words, for the generated tables of doc/ (the datasheet and the crossing table) |
| models/ | Verilog-A model of the detector |
| rtl/ | havel_capture and its d_cosim build |
| rtl/tb/ | capture testbench, reset test and the script that runs both |
| flow/ | OpenROAD flow settings and constraints of havel_capture, and the script that runs the flow and prints its figures |
| signoff/ | the detector's configuration (havel.toml), the drawn core's (havel_core.toml), the locked limits (copied unchanged) and the pending list |
| crossings/ | configuration of the crossing corners, outside signoff/ so that CI leaves it out, and the generator of doc/crossings.rst |
| tests/ | pytest tests; tests/cases/ holds the generators of known waveforms, tests/faults/ the planted faults |
| doc/ | datasheet and its plot script, design review, notes on design failures and bench methods, and the crossing table |
| layout/ | gdstk script of the drawn blocks, the script that draws their pictures, and layout/pwell_figures.py, which prints the p-well junction's figures that benches/fixture.inc carries |
| doc/img/ | layout pictures, generated by layout/plot_layout.py, and the datasheet's plots, generated by doc/datasheet_plots.py |
