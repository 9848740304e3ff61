<!-- ------------------------------------------------------------------------
     README.md  HAVEL self-resetting supply-transient detector
     ------------------------------------------------------------------------ -->

# HAVEL

HAVEL is a self-resetting supply-transient detector for the 1.8 V digital domain of a low-power radio SoC, on SKY130. A system-level ESD or electrical-fast-transient disturbance on VDD or VSS raises its flag within nanoseconds. The flag clears itself after a latch time of about 2 us, with no reset from the power-on reset, so the detector is armed again before the next pulse of a 100 kHz burst. A capture block in the digital domain turns each flag into a sticky bit and a count for the firmware.

The circuit is the self-reset transient detection circuit of Kang and Ker ("Self-Reset Transient Detection Circuit for On-Chip Protection Against System-Level Electrical-Transient Disturbance", Section II), with two changes. Its microsecond CR timer also drives a rail clamp of 1000 um, and the latch-time device Mp1 runs from a diode-connected pfet bias leg instead of off-state leakage.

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
 VSS ──┴────────┴───────────┴──────┴────────────────────┴────┴────────┘       └─────────┘
```

A positive transient couples through C_T onto rc. Mn1 pulls node a low, Mp2 pulls q high and the buffer raises the flag. Once the supply settles, rc returns to about zero and Mp1 charges node a with I_P1 (21 nA at tt). When node a reaches the trip level set by Mp2 against Mn2, q falls and the flag clears. A negative transient drags node a down with VDD; when VDD recovers, node a lags and the latch comes up set. The clamp driver turns the array on while rc is above its first stage's threshold, and the clamp then regulates the pin.

## 2 Cells

The table gives the leaf cells, one hand-written SPICE subcircuit each in cells/. The top level `havel` (ports vdd vss flag) is in cells/havel.spice and is included by every bench. It also holds the estimated loads of the wires between blocks.

| Cell | Ports | Contents | Drawn |
|---|---|---|---|
| havel_timer | vdd vss rc | C_T 2.05 pF cap_mim_m3_1, R_T 0.42 Mohm res_high_po (1.04 us at tt) | yes |
| havel_clamp_driver | vdd vss rc gate | two inverters, first stage trips at 0.76 V (tt, 1.8 V); 1 pF MIM from vdd to the gate | yes |
| havel_clamp | vdd vss gate | nfet_01v8, 1000/0.15 um in 200 fingers | no, schematic |
| havel_input_inv | vdd vss rc rcb | one inverter, 0.81 V threshold (tt) | yes |
| havel_latch | vdd vss rc rcb q | Mn1 (two units), Mn2, Mp1, Mp2, feedback pfet, MPB with R_B 17 Mohm, C_a 32 fF | yes |
| havel_buffer | vdd vss q flag | two inverters | yes |
| havel_capture | clk rst_n flag clear sticky count[7:0] | SystemVerilog, rtl/havel_capture.sv | logic |

Device sizes come from the gm/ID tables that havel/gmid.py builds from ngspice sweeps (build/gmid/summary.txt); the reason for each size is given beside the device.

## 3 Layout

layout/havel_layout.py draws the five core blocks with gdstk, each as its own top cell in build/gds/ (`make layout`). The clamp array stays schematic. Every block passes DRC in KLayout and Magic and matches its schematic in netgen, in `signoff run signoff/havel_core.toml` in the CI run of 2026-12-24. The table gives the area of each block from the same run.

| Block | Area (um2) |
|---|---|
| havel_timer | 1,912 |
| havel_clamp_driver | 705 |
| havel_input_inv | 51 |
| havel_latch | 17,416 |
| havel_buffer | 26 |
| Total, against the budget of 60,000 | 20,111 |

R_B takes most of the area. It is 18 mm of 0.35 um res_high_po, drawn as 120 straight segments of 150 um in series over an n-well tied to vdd, and fills about 15,700 um2 of the latch. C_T (32 um square) and the driver's 1 pF gate capacitor (22 um square) take most of the rest. In the latch the five MPB units and the two Mp1 units sit in one row in the order D B B A B A B B D (A for Mp1, B for MPB, D a dummy on vdd), so that both share a centroid at the row's centre. Every MOS lies within about 5 um of a substrate or well tap, and the tall ones (the input inverter's 12 um pfet and the 10 um square C_vbp) have a tap column beside them.

The pictures below show the five blocks, each at its own scale. layout/plot_layout.py draws them from the GDS (`make pictures`).

![havel_latch](doc/img/havel_latch.png)
![havel_timer](doc/img/havel_timer.png)
![havel_clamp_driver](doc/img/havel_clamp_driver.png)
![havel_input_inv](doc/img/havel_input_inv.png)
![havel_buffer](doc/img/havel_buffer.png)

signoff/havel_core.toml checks the drawn blocks on their own. Each block has one row of the project's, from a deck in benches/blocks/ that drives it through a source resistance and loads it with its next stage. The table gives their figures from the run of 2026-12-24 on the extracted blocks, at tt, ss_cold and ff_hot.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| timer_tau, rc's time constant with its loads | 0.7 to 1.4 us | 1.04 us | 1.26 us | 0.84 us |
| driver_delay, rc to clamp gate into the 1000 um array | at most 20 ns | 11.5 ns | 17.6 ns | 9.0 ns |
| inverter_margin, inverter threshold above the latch's set level | at least 0.1 V | 0.240 V | 0.105 V | 0.459 V |
| latch_time, q high after the rc pulse of a 1 V spike | 0.3 to 3 us | 2.21 us | 2.48 us | 1.88 us |
| buffer_delay, q to flag on the set edge | at most 1 ns | 0.18 ns | 0.26 ns | 0.13 ns |

## 4 Capture logic

havel_capture (rtl/havel_capture.sv) runs on the 50 MHz clock of the digital domain. The flag passes a two-stage synchroniser and a rise detector, and each rise sets sticky and adds one to count, which saturates at 255. A rise appears on the outputs 40 to 60 ns after the flag goes high. A rise in the same cycle as clear is kept, so count reads 1 afterwards. Reset is asserted asynchronously and released through a two-stage synchroniser, which leaves the flag synchroniser at 0, so a flag that is already high at the release counts as one rise.

The level converter's thermometer codes up[2:0] (overshoot) and dn[2:0] (dip) are asynchronous like the flag, and each bit passes its own synchroniser and rise detector. A rise sets its bit of the level register, which clear empties together with sticky and count. As for the flag, a rise in the clear cycle is kept and a bit that is high at reset release counts as one rise. A bit is set by a rise and never by a high level, so a clear written while a code bit is still high leaves that bit cleared until its next rise (HAVEL design review, case 21). Because the codes are thermometer codes, level_up and level_dn hold the highest level seen since the last clear.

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
| sticky | out | set by a flag rise, cleared by clear |
| count[7:0] | out | flag rises since the last clear or reset, saturating at 255 |
| level_up[2:0] | out | up bits that rose since the last clear or reset |
| level_dn[2:0] | out | dn bits that rose since the last clear or reset |

### 4.1 Verification

The command bench logic (`make logic`) compiles two testbenches with Icarus Verilog and runs them. It fails when either does not compile, does not finish or does not print its figure.

rtl/tb/havel_capture_tb.sv drives the flag and the codes as the detector does and prints `failures`. A cycle model of the block checks sticky, count, level_up and level_dn at every falling clock edge and 1 ps into every reset. A second expectation, counted from the stimulus alone (every pulse that a rising edge samples high is one rise, and sets its code bit), is compared at quiet points. With a fixed seed the flag stimulus holds 200 pulses of 40 ns to 9 us (half of them under 200 ns) with low times of 40 ns to 3 us at random phases, pulses of 40 ns to 9 us starting 1 ps, 10 ns and 19.999 ns after a clock edge, three 100 kHz bursts of 75 flags (40 ns, 2.2 us and 9 us long), 203 pulses shorter than a clock period and three of exactly one period, 300 pulses for saturation, clear one cycle before, in and after the cycle of a rise, clear with the flag held high and with the flag low, 20 resets in the middle of a count at random phases, and a reset across a flag pulse. The code stimulus is listed below.

- Pulses of 40 ns to 5 us on each code bit alone, starting at the same three phases, and 20 pulses on each bit shorter than a clock period.
- 60 groups of one to four disturbances, each a flag pulse with an up code, a dn code or both. The bits of a code rise lowest first, spread over 0 to 5 ns (all at once in every fifth group), and each bit and the flag last their own 40 ns to 5 us. After each group the thermometer value of each register must equal the highest level of the group.
- Clear one cycle before, in and after the cycle of a rise, on every code bit.
- Clear 1 us into a 2 us pulse, on each code bit and on all six at once.
- Clear in the cycle of either of two code rises that arrive one cycle apart, for each adjacent pair of bits.
- A reset across code pulses. One bit falls and another rises while rst_n is low, and five bits are high at the release.

The bench fails when the model has seen no clear in a rise cycle, no clear without one, no rise at 255, no reset with a count held, a code bit that never rose, no clear in a code rise cycle, no clear while a code bit was high, no clear between the rises of one code, no two bits of a code rising in one cycle or in successive cycles, or no code bit high at reset release.

rtl/tb/havel_capture_reset_tb.sv prints `unknown_outputs`. With the clock running, flag, clear, up and dn are X only while rst_n is low, and take a level 3 ns before the release. One copy of the block is released with all inputs at 0, reset again and released with all at 1, and a second copy gets the two releases in the other order. Every output bit (sticky, count, level_up and level_dn) that is X or Z at a release and at each falling edge of the ten cycles after it is counted. doc/notes/reset_test_coverage.rst lists the missing resets that the test catches. A missing reset on flag_last cannot reach an output and is not caught.

The planted fault tests/faults/level_from_sync.patch ORs each code bit's synchronised level into the level register instead of its rise, so a clear written while a bit is high is undone one cycle later. On a scratch copy of the project with the patch applied, `sh rtl/tb/run_logic.sh` printed failures = 979 and unknown_outputs = 0, and the clean copy printed 0 and 0 (2026-12-24).

The capture bench (benches/capture.sp) runs the three-spike train on the whole circuit with the block in d_cosim. Besides count and sticky it prints level_up and level_dn, the number of set bits of each register at the end of the run, and level_bubble, which is 1 when either register holds a value that is not a thermometer code at any time point of the run. While the converter's channels are held low in the top level, `signoff sim signoff/havel.toml capture --corner tt --samples 0` printed count = 3, sticky = 1, level_up = 0, level_dn = 0 and level_bubble = 0 (2026-12-24).

### 4.2 Layout flow

flow/run_flow.py (`make flow`, or the command bench flow) runs the stock OpenROAD flow of OpenROAD-flow-scripts on the sky130hd cells, on two threads, with its work in build/flow/. Synthesis reads the SystemVerilog with read_slang. Timing uses the kit's ss Liberty at 1.60 V and -40 C and ff Liberty at 1.95 V and -40 C (flow/config.mk), a derate of 0.95 early and 1.05 late on every delay, 0.25 ns of clock uncertainty and a hold margin of 0.1 ns for repair (flow/havel_capture.sdc). At 1.60 V the ss cells are slower at -40 C than at 100 C (13.49 against 13.73 ns of setup slack in OpenSTA on the block as first routed with the 100 C view, 2026-12-24), so the cold view is the slow corner. clear and the outputs leave 4 ns of the period to the firmware side. flag, up, dn and rst_n are false paths because each enters through a synchroniser, and the release of the internal reset is timed by recovery and removal checks. The script reads setup and hold slack from the flow's final metrics and the routing DRC errors and antenna nets from the detailed router's, and counts unrouted nets in the final DEF.

The table gives the figures of the capture logic with the level register, from `signoff sim signoff/havel.toml logic --corner tt --samples 0` and `signoff sim signoff/havel.toml flow --corner tt --samples 0` on 2026-12-24. `make logic` and `make flow` on the same day gave the same five figures.

| Row | Limit | Value |
|---|---|---|
| logic_bench, testbench failures | at most 0 | 0 |
| logic_reset, unknown output bits after reset release | at most 0 | 0 |
| flow_setup, worst setup slack at 50 MHz, slow and fast Liberty | at least 0 ns | 13.406 ns |
| flow_hold, worst hold slack, slow and fast Liberty | at least 0 ns | 0.083 ns |
| flow_violations, routing DRC errors, antenna nets and unrouted nets | at most 0 | 0 |

The table gives the routed block from the same flow run.

| Item | Value |
|---|---|
| Die | 60 x 60 um (3,600 um2), core 2,432 um2 |
| Cells, fill aside | 185, of 1,960.6 um2 (81 % of the core) |
| Flip-flops | 37 sky130_fd_sc_hd__dfrtp_1 and 1 dfrtp_2, 952.2 um2 |
| Port and repair buffers | 56, 560.5 um2 (24 on the ports, 30 for hold, 2 from placement) |
| Clock buffers | 6 |
| Tap cells | 30 |

Hold is the close figure. At the fast corner the flow puts delay gates on the short paths (the internal reset to 36 flops and the synchroniser stages among them) to reach its 0.1 ns margin, and routing leaves 0.083 ns. The die was kept at 60 x 60 um. The 38 flops and their logic fill 81 % of the core, which still routes without a violation. The flow's own DRC and LVS targets were not run, and signoff does not check the capture block's layout.

## 5 Results

Every figure below is from `signoff run signoff/havel.toml` in the CI run of 2026-12-24 (`bash .ci/run` on a clean clone of commit 9e6b94b, 3 min 53 s on 8 cores), which ended SIGNOFF PASS for both configurations. That run simulates the extraction (capacitance only) of the five drawn blocks, the schematic of the clamp array and the kit's netlist of the flag's load flop. signoff's own table marks a row "met on the schematic" whenever a schematic cell (here the clamp array) is in the deck. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V, 70 C, low R and C), sf and fs (1.8 V, 27 C). The table lists each locked row with its worst value and where it occurs.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| function_tt, re-arm after a 1 V spike | at most 10 us | 2.39 us | tt | | met |
| function, re-arm after a 1 V spike | at most 10 us | 2.75 us | ss_cold | 1.98 to 2.75 us | met |
| detect_spike, detect_expo_pos, detect_expo_neg, detect_sine_pos, detect_sine_neg | flag asserted | 1 | every corner | | met |
| latch_spike_max | at most 9 us | 2.74 us | ss_cold | | met |
| latch_spike_min | at least 0.04 us | 1.98 us | ff_hot | | met |
| latch_expo_pos | 0.04 to 9 us | 2.55 us | ss_cold | 1.93 to 2.55 us | met |
| latch_expo_neg | 0.04 to 9 us | 3.09 us | ss_cold | 1.73 to 3.09 us | met |
| latch_sine_pos | 0.04 to 9 us | 2.55 us | ss_cold | 1.96 to 2.55 us | met |
| latch_sine_neg | 0.04 to 9 us | 2.54 us | ss_cold | 1.91 to 2.54 us | met |
| latch_mismatch, 40 samples at tt | 0.04 to 9 us | 2.76 us | tt sample 18 | 2.18 to 2.76 us | met |
| train_flags | 3 | 3 | every corner | | met |
| powerup_clamp | at most 10 uA | 0.69 uA | sf | | met |
| step_flag | no flag | 0 | every corner | | met |
| step_clamp | at most 10 uA | 0.013 uA | ff_hot | | met |
| powerup_clear, ramps of 1, 10 and 100 us | at most 20 us | 12.07 us | ss_cold, 1 us ramp | 6.13 to 12.07 us (1 us ramp) | met |
| powerup_clear_mismatch, 40 samples at tt | at most 20 us | 9.09 us | tt sample 18, 1 us ramp | | met |
| idle_current | at most 0.4 uA | 0.055 uA | tt | | met |
| leakage_ratio | at least 10 | 1455 | ff_hot | | met |
| capture_count | 3 | 3 | every corner | | met |
| model_agreement, model against transistors on the 1 V spike | at most 25 % | 5.96 % | ff_hot | 0.01 to 5.96 % | met (model against extracted core) |
| model_burst, capture count of the 75-pulse burst, model | 75 | 75 | every corner | | met (model only) |
| logic_bench, logic_reset | 0 | 0 | | | met (RTL in Icarus, section 4) |
| flow_setup, flow_hold, flow_violations | slack at least 0, no violation | 13.569 ns setup, 0.089 ns hold, 0 violations | slow and fast Liberty | | met (routed layout, section 4) |
| detect_small_spike (stretch) | flag asserted | 0 | tt | | missed, gates nothing |
| latch_ratio goal (stretch, below 20) | | 1.38 | | | met |

The model rows compare the Verilog-A model with the extracted core (schematic clamp) in the model bench of that run, and section 6 gives their figures. The logic and flow rows come from the capture block's RTL in Icarus and its routed layout. doc/datasheet.md gives every row with its minimum, typical and maximum over the corners, with the netlist each comes from; this table is its short form.

The project adds rows of its own for the bias leg and the clamp, at every corner, from the same run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| bias_current, bias leg current I_B | at most 100 nA | 73.6 nA | ff_hot (36.5 nA at ss_cold) |
| idle_current_ss_cold, static current at the lowest supply | at most 0.4 uA | 0.037 uA | ss_cold |
| clamp_conducts_expo_pos, peak clamp current in the +5 V pulse | at least 20 mA | 37.5 mA | ff_hot |
| pin_peak_expo_pos, peak V(vdd) - V(vss) in the +5 V pulse | at most 4 V | 3.58 V | ff_hot |
| clamp_settles_expo_pos, pin peak-to-peak 20 to 50 ns into the +5 V pulse | at most 0.1 V | 0.053 V | ff_hot |
| clamp_release_expo_pos, _expo_neg, _sine_pos, _sine_neg, clamp on after the stress | at most 0.3 us | 0 us | every corner |

The spike, step, powerup, leakage and idle benches were also run at eleven crossings of process, supply, temperature and passives (`make crossings`, 2026-12-24, extracted core), and signoff reported every row that they judge as met at each one. The longest latch time there was 3.10 us (ff transistors with high R and C at 70 C). doc/crossings.rst gives the figures.

Four planted faults show that the sign-off catches slips in the circuit, the layout and the logic. tests/faults/rc_load_unit.patch enters the top level's rc wire load in pF instead of fF, and detect_spike fails at every corner. tests/faults/layout_drain_via.patch leaves out the via on each pfet drain of the inverter stages and rebuilds the GDS, and LVS fails. tests/faults/ca_side_as_area.patch draws C_a 16 um square instead of 4 um, in the latch's schematic and layout script alike (LVS still matches), and rebuilds the GDS. Node a then carries about 0.6 pF, a 1 V spike no longer sets the latch, and model_burst fails at every corner because the model fitted to that latch counts none of the 75 pulses. tests/faults/count_wraps.patch leaves the saturation check out of the capture counter, and logic_bench fails with 517 failures. Each was caught in the signoff runs of 2026-12-24 on the extracted core.

Every item that is not met or not built yet is listed in signoff/pending, which CI prints.

## 6 Behavioural model

models/havel.va is a Verilog-A model of the detector with the top level's ports (vdd, vss, flag), compiled by OpenVAF into build/model/havel.osdi (`make model`). rc, node a and q are continuous states, and every threshold is a smooth function, because OpenVAF is continuous-time only. The model holds these parts:

- rc is the CR high-pass of V(vdd, vss): C_T from vdd to rc, C_rc and R_T from rc to vss, with tau = R_T (C_T + C_rc) and the coupling C_T / (C_T + C_rc).
- Mn1 pulls node a down with a square law in rc above its threshold, softened below it, and loses its drain current as node a reaches vss.
- Node a obeys C_a dV/dt = I_P1 + I_fb - I_Mn1. It is coupled to vdd, to rc through Mn1's overlap, and to rc through Mn1's channel once rc passes the threshold. This coupling leaves node a below vss after a spike (0.21 V in the model and 0.18 V in the transistors at tt, the bench's spike decks rerun with node a written, 2026-12-24), and the charge from there makes most of the difference between C_a V_trip / I_P1 and the latch time.
- q follows a logistic step in V(vdd, a) at the trip level, and the flag follows q. Mfb's regeneration current I_fb is a logistic step in V(vdd, q), so Mn1 must beat I_P1 + I_fb to set the latch.
- Drain junctions let node a follow a collapsing supply down and stop one diode drop below vss, so the latch comes up set when vdd recovers.

The model bench (`model` in signoff/havel.toml, havel/model.py) fits the model afresh at each corner from short ngspice runs of the extracted blocks, read only through sources on ports and on the labelled nets a and rc. It then runs the top level on transistors and the model in the 50 ohm fixture of the stress benches, with the spike bench's 1 V spike (and the expo_neg bench's -6 V pulse, below), and prints latch_err_pct from the latch times that havel/measure.py reads. Last it runs the model with havel_capture in d_cosim through 75 spikes 10 us apart and prints burst_count. Each corner takes about 40 s. The table gives where each parameter comes from.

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

The table below gives the main fitted values at each corner from the model bench of the CI run of 2026-12-24 (clean clone of commit 9e6b94b, extracted core), whose values are the same to three figures as those of `signoff sim signoff/havel.toml model --corner C --samples 0` run earlier that day. C_a is node a's whole capacitance, of which the model puts the coupling on vdd and rc.

| Parameter | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| tau (us) | 1.04 | 1.26 | 0.84 | 1.04 | 1.04 |
| rc coupling | 0.980 | 0.984 | 0.978 | 0.980 | 0.979 |
| Mn1 threshold (V) | 0.579 | 0.619 | 0.528 | 0.548 | 0.610 |
| Mn1 strength (mA/V2) | 1.45 | 1.55 | 1.27 | 1.44 | 1.45 |
| I_P1 (nA) | 21.1 | 14.7 | 29.7 | 20.1 | 22.1 |
| C_a (fF) | 53.7 | 60.2 | 47.7 | 52.7 | 54.5 |
| Trip level, node a (V) | 0.744 | 0.495 | 1.043 | 0.672 | 0.820 |
| I_fb (uA) | 1.39 | 0.77 | 2.15 | 1.23 | 1.56 |
| Set level of rc (V) | 0.567 | 0.585 | 0.534 | 0.531 | 0.603 |

The next table compares the latch time after the 1 V spike and gives the burst count, from the same runs. The transistor figures are the extracted core's, and the model's come from the model alone.

| Corner | Transistors (us) | Model (us) | latch_err_pct | burst_count, model |
|---|---|---|---|---|
| tt | 2.385 | 2.362 | 0.95 | 75 |
| ss_cold | 2.744 | 2.815 | 2.58 | 75 |
| ff_hot | 1.983 | 1.865 | 5.96 | 75 |
| sf | 2.260 | 2.260 | 0.01 | 75 |
| fs | 2.497 | 2.459 | 1.52 | 75 |

Over the 75-pulse burst the capture block counts every flag of the model at every corner. The sticky bit rises 1.05 us into the run, on the first flag after the synchroniser, and still reads 1 at the end of the burst, since no clear is written. These burst figures come from the model only. A 750 us burst on the transistors was not run.

The bench also prints the latch time after the -6 V exponential pulse of the expo_neg bench. The model comes up set there as the transistors do, but its latch time is 17 to 25 % short (1.87 us against 2.41 us at tt). Node a starts its charge higher in the model (near 0 V against -0.13 V, 0.2 us after the pulse starts, tt, the bench's two decks rerun with node a written). The likely causes are that the model's coupling of node a to vdd is taken with Mp2 conducting, and that I_P1 is held constant while the bias leg recovers. No row judges this figure.

## 7 Operating notes

- During the -6 V pulse rc swings as low as -4.43 V against ground and stays below -1.98 V for 53 ns (tt, extracted core and schematic clamp, the expo_neg deck of `signoff sim` rerun with rc saved, 2026-12-24), so the thin gates on rc see more than their 1.98 V rating for that time. A diode on rc would avoid this but discharge C_T and fire the clamp after the pulse. The coupling capacitor takes the clamp gate to -2.2 V in the same pulse (tt, schematic, 2026-12-24: the expo_neg deck run alone with rc and the gate also written).
- The clamp gate is coupled to vdd by about 1 pF, so a fast supply edge turns the array on for its duration: the pin peaks at 3.1 to 3.6 V in the +5 V pulse with a 1 ns rise, where the driver alone let it reach 4.2 to 4.4 V (doc/notes/clamp_driver_ringing.rst).
- The clamp driver's first stage trips at 0.76 V on a 1.8 V supply and at 1.01 V on 2.8 V (tt, schematic). A 1 V spike lifts rc to about 0.98 V (tt), so the clamp stays off for it and conducts for the +5 V pulse.
- A fast power-up leaves the latch set, because C_vbp holds vbp at vdd and only R_B pulls it down until MPB conducts. The flag then clears 6.1 to 12.1 us after VDD reaches 1.62 V on a 1 us ramp, and V(vdd) - V(vbp) settles within 10 mV of its final value 5.5 to 11.9 us after that point (ff_hot to ss_cold, signoff run of 2026-12-24, extracted latch). On the 100 us ramp the latch powers up clear.
- A 0.3 V spike is not detected. It lifts rc by about 0.27 V, below the 0.57 V at which the latch sets (tt), and the 150 mV step immunity rules out a much lower set level.

## 8 Use

The project needs these tools on the PATH: ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog, Magic, netgen and KLayout (which signoff calls for DRC, extraction and LVS), Yosys and OpenROAD, Python 3.11 with gdstk and matplotlib from PyPI, and `signoff`, the project's sign-off command. OpenROAD-flow-scripts must lie in `$FLOW_HOME`. Only a last line of `SIGNOFF PASS` from signoff is signed off; `SIGNOFF OPEN` means that every failing item stands on the pending list.

Three commands do all the set-up and work. Each installs the pinned Python packages of requirements.txt first.

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables, the capture block for d_cosim, the model and the core layouts, then runs `signoff run` on every configuration in signoff/ |
| `make check` | what CI runs (`bash .ci/run`): pytest on the measurement, model and gm/ID code, then the sign-off, then prints signoff/pending |
| `make crossings` | outside CI: runs the spike, step, powerup, leakage and idle benches at each crossing corner of crossings/havel_crossings.toml (about 5 minutes) and writes doc/crossings.rst |

`make logic` runs the capture testbench and reset test, and `make flow` takes the capture block through the OpenROAD flow (about 75 s). Two more targets serve the layout. `make layout` draws the core blocks into build/gds/, and `make pictures` then writes a PNG of each into doc/img/ with KLayout's Python module (the interpreter named by PYTHON_EXE). The PNGs are committed, and only that script writes them.

`make datasheet`, after `make`, draws the datasheet's plots into doc/img/ and writes its characteristics table and model table in doc/datasheet.md again, from the signoff runs in build/signoff/ (or those of another folder, `make datasheet RUN=folder`).

While designing, `signoff sim signoff/havel.toml BENCH --corner tt --samples 0` runs one bench at one corner.

## 9 Files

| Path | Contents |
|---|---|
| cells/ | leaf subcircuits and the top level |
| benches/ | ngspice decks, one for each bench, and the shared 50 ohm fixture |
| benches/blocks/ | one deck for each drawn core block, run by signoff/havel_core.toml |
| havel/measure.py | waveform figures of the benches (the decks' post command) |
| havel/gmid.py | gm/ID tables from ngspice sweeps |
| havel/model.py | the model bench: block fits, agreement run and burst (the model bench's command) |
| havel/limits.py | rows and corners of the signoff configurations and their limits in words, for the generated tables of doc/ (the datasheet and the crossing table) |
| models/ | Verilog-A model of the detector |
| rtl/ | havel_capture and its d_cosim build |
| rtl/tb/ | capture testbench, reset test and the script that runs both |
| flow/ | OpenROAD flow settings and constraints of havel_capture, and the script that runs the flow and prints its figures |
| signoff/ | the detector's configuration (havel.toml), the drawn core's (havel_core.toml), the locked limits (copied unchanged) and the pending list |
| crossings/ | configuration of the crossing corners, outside signoff/ so that CI leaves it out, and the generator of doc/crossings.rst |
| tests/ | pytest tests; tests/cases/ holds the generators of known waveforms, tests/faults/ the planted faults |
| doc/ | datasheet and its plot script, design review, notes on design failures and bench methods, and the crossing table |
| layout/ | gdstk script of the core blocks and the script that draws their pictures |
| doc/img/ | layout pictures, generated by layout/plot_layout.py, and the datasheet's plots, generated by doc/datasheet_plots.py |
