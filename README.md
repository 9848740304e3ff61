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

The table gives the leaf cells, one hand-written SPICE subcircuit each in cells/. The top level `havel` (ports vdd vss flag) is in cells/havel.spice and is included by every bench.

| Cell | Ports | Contents |
|---|---|---|
| havel_timer | vdd vss rc | C_T 2.05 pF cap_mim_m3_1, R_T 0.5 Mohm res_high_po (1 us) |
| havel_clamp_driver | vdd vss rc gate | two inverters, first stage trips at 0.76 V (tt, 1.8 V); 1 pF MIM from vdd to the gate |
| havel_clamp | vdd vss gate | nfet_01v8, 1000/0.15 um in 200 fingers |
| havel_input_inv | vdd vss rc rcb | one inverter, 0.77 V threshold (tt) |
| havel_latch | vdd vss rc rcb q | Mn1, Mn2, Mp1, Mp2, feedback pfet, MPB with R_B 17 Mohm, C_a 32 fF |
| havel_buffer | vdd vss q flag | two inverters |
| havel_capture | clk rst_n flag clear sticky count[7:0] | SystemVerilog, rtl/havel_capture.sv |

Device sizes come from the gm/ID tables that havel/gmid.py builds from ngspice sweeps (build/gmid/summary.txt); the reason for each size is given beside the device.

## 3 Results

Every figure below is from the transistor schematic, with estimated wire loads, from `signoff run signoff/havel.toml` of 2026-12-24. No block is drawn yet, so no figure comes from an extracted layout, although the specification sets the detection, latch-time and train rows on the extracted layout. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C), ff_hot (ff, 1.98 V, 70 C, low R and C), sf and fs (1.8 V, 27 C). The table lists each locked row with its worst value and where it occurs.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| function_tt, re-arm after a 1 V spike | at most 10 us | 1.84 us | tt | | met |
| function, re-arm after a 1 V spike | at most 10 us | 2.09 us | ss_cold | 1.52 to 2.09 us | met |
| detect_spike, detect_expo_pos, detect_expo_neg, detect_sine_pos, detect_sine_neg | flag asserted | 1 | every corner | | met |
| latch_spike_max | at most 9 us | 2.09 us | ss_cold | | met |
| latch_spike_min | at least 0.04 us | 1.52 us | ff_hot | | met |
| latch_expo_pos | 0.04 to 9 us | 1.44 us | ff_hot | 1.44 to 1.89 us | met |
| latch_expo_neg | 0.04 to 9 us | 2.82 us | ss_cold | 1.65 to 2.82 us | met |
| latch_sine_pos | 0.04 to 9 us | 1.53 us | ff_hot | 1.53 to 1.99 us | met |
| latch_sine_neg | 0.04 to 9 us | 1.50 us | ff_hot | 1.50 to 2.01 us | met |
| latch_mismatch, 40 samples at tt | 0.04 to 9 us | 1.64 us | tt sample 21 | 1.64 to 2.03 us | met |
| train_flags | 3 | 3 | every corner | | met |
| powerup_clamp | at most 10 uA | 0.63 uA | sf | | met |
| step_flag | no flag | 0 | every corner | | met |
| step_clamp | at most 10 uA | 0.013 uA | ff_hot | | met |
| powerup_clear, ramps of 1, 10 and 100 us | at most 20 us | 10.15 us | ss_cold, 1 us ramp | 4.73 to 10.15 us (1 us ramp) | met |
| powerup_clear_mismatch, 40 samples at tt | at most 20 us | 7.27 us | tt sample 10, 1 us ramp | | met |
| idle_current | at most 0.4 uA | 0.055 uA | tt | | met |
| leakage_ratio | at least 10 | 2660 | ff_hot | | met |
| capture_count | 3 | 3 | every corner | | met |
| model_agreement | at most 25 % | | | | not built, pending |
| model_burst | 75 | | | | not built, pending |
| logic_bench, logic_reset | 0 | | | | not built, pending |
| flow_setup, flow_hold, flow_violations | slack at least 0, no violation | | | | not built, pending |
| detect_small_spike (stretch) | flag asserted | 0 | tt | | missed, gates nothing |
| latch_ratio goal (stretch, below 20) | | 1.39 | | | met |

The powerup rows above come from `signoff sim signoff/havel.toml powerup` at each corner and in the 40 samples at tt, run on 2026-12-24 after the bench gained the 1 us and 10 us ramps (schematic).

The project adds rows of its own for the bias leg and the clamp, at every corner. The clamp figures are from the `signoff run` of 2026-12-24, bias_current from `signoff sim signoff/havel.toml leakage` at each corner and idle_current_ss_cold from the idle bench at ss_cold, both on the same day (schematic).

| Row | Limit | Worst | Where |
|---|---|---|---|
| bias_current, bias leg current I_B | at most 100 nA | 74.1 nA | ff_hot (36.7 nA at ss_cold, 52.6 nA at tt) |
| idle_current_ss_cold, static current at the lowest supply | at most 0.4 uA | 0.037 uA | ss_cold |
| clamp_conducts_expo_pos, peak clamp current in the +5 V pulse | at least 20 mA | 37.3 mA | fs |
| pin_peak_expo_pos, peak V(vdd) - V(vss) in the +5 V pulse | at most 4 V | 3.51 V | ff_hot |
| clamp_settles_expo_pos, pin peak-to-peak 20 to 50 ns into the +5 V pulse | at most 0.1 V | 0.043 V | ff_hot |
| clamp_release_expo_pos, _expo_neg, _sine_pos, _sine_neg, clamp on after the stress | at most 0.3 us | 0 us | every corner |

The spike, step, powerup, leakage and idle benches were also run at eleven crossings of process, supply, temperature and passives (`make crossings`, 2026-12-24, schematic), and signoff reported every row that they judge as met at each one. doc/crossings.rst gives the figures. The first of those runs gave no idle figure at ss_cold, because the bench ended inside its window; the bench now runs longer and a project row holds it at ss_cold (doc/notes/idle_run_length.rst).

Every item that is not met or not built yet is listed in signoff/pending, which CI prints.

## 4 Operating notes

- During the -6 V pulse rc swings as low as -4.5 V against ground (tt, schematic) for under 100 ns, so the thin gates on rc see more than their 1.98 V rating for that time. A diode on rc would avoid this but discharge C_T and fire the clamp after the pulse. The coupling capacitor takes the clamp gate to -2.2 V in the same pulse (tt, schematic, 2026-12-24: the expo_neg deck run alone with rc and the gate also written).
- The clamp gate is coupled to vdd by about 1 pF, so a fast supply edge turns the array on for its duration: the pin peaks at 3.1 to 3.5 V in the +5 V pulse with a 1 ns rise, where the driver alone let it reach 4.2 to 4.4 V (doc/notes/clamp_driver_ringing.rst).
- The clamp driver's first stage trips at 0.76 V on a 1.8 V supply and at 1.01 V on 2.8 V (tt). A 1 V spike lifts rc to about 0.98 V (tt), so the clamp stays off for it and conducts for the +5 V pulse.
- A fast power-up leaves the latch set, because C_vbp holds vbp at vdd and only R_B pulls it down until MPB conducts. The flag then clears 4.7 to 10.2 us after VDD reaches 1.62 V on a 1 us ramp, and V(vdd) - V(vbp) settles within 10 mV of its final value 4.2 to 10.0 us after that point (ff_hot to ss_cold, powerup bench, 2026-12-24, schematic). On the 100 us ramp the latch powers up clear.
- A 0.3 V spike is not detected. It lifts rc by about 0.27 V, below Mn1's threshold, and the 150 mV step immunity rules out a lower one.

## 5 Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3.11, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from signoff is signed off; `SIGNOFF OPEN` means that every failing item stands on the pending list.

Three commands do all the set-up and work. Each installs the pinned Python packages of requirements.txt first.

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables, the capture block for d_cosim and the core layouts, then runs `signoff run` on every configuration in signoff/ |
| `make check` | what CI runs (`bash .ci/run`): pytest on the measurement and gm/ID code, then the sign-off, then prints signoff/pending |
| `make crossings` | outside CI: runs the spike, step, powerup, leakage and idle benches at each crossing corner of crossings/havel_crossings.toml (about 5 minutes) and writes doc/crossings.rst |

Two more targets serve the layout. `make layout` draws the core blocks into build/gds/, and `make pictures` then writes a PNG of each into doc/img/ with KLayout's Python module (the interpreter named by PYTHON_EXE). The PNGs are committed, and only that script writes them.

While designing, `signoff sim signoff/havel.toml BENCH --corner tt --samples 0` runs one bench at one corner.

## 6 Files

| Path | Contents |
|---|---|
| cells/ | leaf subcircuits and the top level |
| benches/ | ngspice decks, one for each bench, and the shared 50 ohm fixture |
| benches/blocks/ | one deck for each drawn core block, run by signoff/havel_core.toml |
| havel/measure.py | waveform figures of the benches (the decks' post command) |
| havel/gmid.py | gm/ID tables from ngspice sweeps |
| rtl/ | havel_capture and its d_cosim build |
| signoff/ | configuration, the locked limits (copied unchanged) and the pending list |
| crossings/ | configuration of the crossing corners, outside signoff/ so that CI leaves it out, and the generator of doc/crossings.rst |
| tests/ | pytest tests; tests/cases/ holds the generators of known waveforms |
| doc/ | design review, notes on design failures and bench methods, and the crossing table |
| layout/ | gdstk script of the core blocks and the script that draws their pictures |
| doc/img/ | layout pictures, generated by layout/plot_layout.py |
