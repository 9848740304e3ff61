..
   ---------------------------------------------------------------------------
   design_review.rst  Review of the HAVEL plan and its coverage
   ---------------------------------------------------------------------------

======================
HAVEL design review
======================

1 Result
========

The plan was reviewed before design by reviewers who had only the
specification, the locked limits, the plan and the reference documents. Each
finding below was shown by a concrete case worked by reading and calculation.
A second reading of the plan added cases 9 and 10, and the review of the first
cut, re-run at tt, ss_cold and ff_hot, added cases 11 to 17. The review of
the drawn core, and of the plan for the level converter, added cases 18 to
25. The review of the converter, and of the plan for its repair and its
drawing, added cases 26 to 36. Each fix is now part of the plan or the
design, and the last column names the test or run that covers it. Case 24
stands on the pending list with its three recorded attempts. Case 31 belongs
to the clamp array and the macro, which are not drawn yet, and stands on the
pending list until they are.

The table lists every finding with its severity and coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bias node vbp acts as a peak detector. MPB only pulls vbp up, so a
       +5 V pulse pumps it about 0.5 V above VDD and R_B alone brings it back
       in 7 to 9 us. Mp1 stops, and the expo_pos latch time reaches about
       10 us at ss_cold.
     - Breaks latch_expo_pos and latch_sine_pos at ss_cold
     - vbp rides on VDD. R_B is drawn over an n-well on vdd (its body on vdd)
       and a 10/10 pfet gate capacitance ties vbp to vdd.
     - latch_expo_pos and latch_sine_pos at every corner (1.93 to 2.55 us
       and 1.96 to 2.55 us, extracted core, signoff run of 2026-12-24)
   * - 2
     - During the -6 V pulse the supply reverses and the buffer's drain
       junctions hold a low flag above the half-supply level, so a reading
       against half the supply sees a 50 ns flag with the latch dead.
     - detect_expo_neg could pass with a dead latch
     - The flag is read only where V(vdd) - V(vss) is at least 1.2 V, and
       holds its last valid reading through a collapse.
     - tests/test_measure.py, collapse with the flag held low;
       detect_expo_neg at every corner
   * - 3
     - leak_ratio taken with node a low gives Mn1 no drain voltage, so the row
       passes for any Mn1. At a ratio of 10, a 150 mV step raises Mn1's
       leakage above I_P1 for about 0.3 us.
     - leakage_ratio cannot fail; step_flag at ff_hot at risk
     - leak_ratio is taken with rc at VSS and node a held at VDD and at its
       trip level, and the smaller is printed. Mn1 has L = 0.5 um.
     - leakage bench at ff_hot (1455 on the extracted latch, signoff run of
       2026-12-24); step_flag at every corner; the leakage and step benches at the crossing of ff, 70 C and
       1.62 V (leak_ratio 2068, no flag, doc/crossings.rst)
   * - 4
     - A 5 ns edge drives about 15 uA of displacement current through the
       drain capacitance of the 1000 um array, so its drain lead reads more
       than 10 uA with the clamp off.
     - step_clamp fails falsely
     - clamp_peak_ua is the array's channel current (the device's own drain
       current, without junction and charge currents) above its idle value.
     - tests/test_measure.py, step into an off clamp; step_clamp at every
       corner
   * - 5
     - A diode from VSS to rc clips rc during the -6 V pulse, C_T loses its
       charge, and rc returns at about +1.4 V, so the clamp holds VDD near
       0.8 V for about 1 us.
     - Degrades latch_expo_neg and latch_sine_neg; crowbars the supply
     - No diode on rc. rc swings as low as -4.43 V and stays below -1.98 V
       for 53 ns (tt, extracted core, expo_neg deck rerun with rc saved,
       2026-12-24), a transient overstress of the thin gates on rc noted in
       the README.
     - latch_expo_neg and latch_sine_neg at every corner; project rows
       clamp_release_expo_neg and clamp_release_sine_neg (at most 0.3 us)
   * - 6
     - The clamp gate cannot reach 1.6 V in 2 ns in the 50 ohm fixture,
       because 1000 um sinks far more than the source delivers and the pin
       collapses.
     - A budget that no sizing can close
     - The clamp regulates the pin. The driver's first stage trips at 0.6 to
       0.9 V, above Mn1's threshold, and a 1 pF capacitor from vdd to the
       gate turns the array on within a 1 ns edge and damps the loop.
     - project rows clamp_conducts_expo_pos, pin_peak_expo_pos and
       clamp_settles_expo_pos (pin ripple at most 0.1 V while the clamp
       regulates) at every corner
   * - 7
     - An idle current averaged in the 10 us after the flag clears falls
       inside the 100 us ramp, where a circuit drawing 0.5 uA at 1.8 V reads
       0.1 to 0.2 uA.
     - idle_current could pass falsely
     - idle_ua is the mean supply current from 10 to 20 us after VDD reaches
       its nominal value, with the flag low throughout.
     - idle bench; tests/test_measure.py, ramp before the idle window
   * - 8
     - The bias budget was not self-consistent. 20 Mohm gives 48 to 58 nA at
       tt, and I_B rises 1.4 times to ff_hot.
     - Degrades margin on the 100 nA bound
     - R_B of 17 Mohm gives I_B of 53 nA at tt and 74 nA at ff_hot, with a
       mirror ratio of 0.4.
     - project row bias_current (leakage.ib_na at most 100 nA at every
       corner, 36.5 to 73.6 nA on the extracted latch, signoff run of
       2026-12-24)
   * - 9
     - A clamp that never turns on passes every row, because the clamp
       figures are maxima and detection needs only rc and the latch. The
       driver threshold was also stated without a supply, and rises with it.
     - A dead clamp goes unnoticed while the pin reaches 6.8 V
     - expo_pos prints the clamp's peak channel current and the peak pin
       voltage, bound as project rows at every corner. The first stage trips
       at 0.76 V on 1.8 V and 1.01 V on 2.8 V (tt), so a 1 V spike (rc near
       0.98 V) leaves the clamp off by design. The pin peak is read with a
       time step that resolves the 1 ns edge.
     - project rows clamp_conducts_expo_pos (at least 20 mA) and
       pin_peak_expo_pos (at most 4 V)
   * - 10
     - A false flag shorter than 40 ns passes the step immunity row, yet the
       capture logic samples every 20 ns and counts it.
     - step_flag could pass with a false flag
     - In the step bench, asserted is 1 for any valid flag rise of any length
       after the step starts, on either edge. The detection benches keep the
       40 ns minimum.
     - tests/test_measure.py, 30 ns flag; step_flag at every corner
   * - 11
     - The powerup bench ramped VDD in 100 us only, so the latch never
       powered up set and clear_us read 0 at every corner and sample. On a
       1 us ramp the latch powers up set, because C_vbp holds vbp at vdd and
       R_B alone pulls it down until MPB conducts.
     - powerup_clear and powerup_clear_mismatch were vacuous
     - The powerup bench runs ramps of 1, 10 and 100 us and prints clear_us
       for each, clamp_peak_ua for the 100 us ramp, and bias_start_us, the
       time from VDD reaching 1.62 V until V(vdd) - V(vbp) lies within
       10 mV of its final value.
     - powerup_clear at every corner (worst 12.07 us, ss_cold, 1 us ramp)
       and powerup_clear_mismatch (worst 9.09 us in 40 samples at tt),
       signoff run of 2026-12-24 on the extracted core;
       tests/test_measure.py, three ramps with known clear and start-up
       times
   * - 12
     - The specification bounds the bias leg at 100 nA, but no row read I_B.
     - The bound could be broken unnoticed
     - Project row bias_current on the leakage bench's ib_na.
     - bias_current at every corner (36.5 to 73.6 nA, signoff run of
       2026-12-24 on the extracted latch)
   * - 13
     - A drawn block is simulated as Magic's flat extraction, where devices
       are renumbered. The leakage bench read Mp1, Mn1, MFB and R_B by name,
       which voids its run once the latch is drawn.
     - leakage_ratio, a met row, would fail on the extracted latch
     - The leakage bench reads only sources on the latch's pins and on its
       labelled nets a and vbp. The pfet and nfet sides of the off-state
       current are read apart and summed as magnitudes, because they cancel
       in node a's current.
     - leakage_ratio and bias_current, run on the extracted latch (signoff
       run of 2026-12-24); doc/notes/leakage_by_sources.rst, the new deck
       against the old one at five corners on the schematic (within 0.2 %,
       2026-12-24)
   * - 14
     - With a layout key signoff simulates the extraction, and the GDS is
       built, not committed. A fault patched into a drawn block's schematic,
       or into the layout script without a rebuild, changes nothing that is
       simulated, so it is never caught.
     - Planted faults cannot fail
     - The circuit fault is aimed at the top level, which stays schematic
       (the rc wire's load entered in pF). The layout fault patches the
       layout script and rebuilds the GDS with make layout. Each catch is
       shown by a default run.
     - [[fault]] entries in signoff/havel.toml (detect_spike) and
       signoff/havel_core.toml (lvs), both caught in the signoff runs of
       2026-12-24
   * - 15
     - A block's area is measured only by the lvs check of an analog
       configuration, so a goal on the sum of five blocks errors when each
       block has its own configuration.
     - SIGNOFF FAIL from the area goal
     - One analog configuration, signoff/havel_core.toml, lists the five
       drawn cells, each with one row of its own, and carries the goal.
     - core_area_um2 goal, at most 60,000 um2 (20,111 um2, signoff run of
       signoff/havel_core.toml, 2026-12-24)
   * - 16
     - A reset test that drives X on every input, rst_n and clk included,
       cannot pass. One that reads the outputs only while rst_n is low
       passes with a synchroniser that has no reset.
     - logic_reset either fails always or cannot fail
     - flag and clear are X only while rst_n is low, with the clock
       running. Reset is released with both at 0, then at 1, and every X
       or Z output bit in the ten cycles after each release is counted. A
       second copy of the block takes the releases in the other order,
       because an unreset flag_sync shows X in Icarus only on a first
       release at 1.
     - logic_reset on rtl/tb/havel_capture_reset_tb.sv (0 unknown output
       bits, signoff sim of the logic bench, 2026-12-24);
       doc/notes/reset_test_coverage.rst, scratch copies without the
       resets (flag_sync without reset caught with 6 unknown bits, and
       flag_last without reset not caught, since it cannot reach an
       output)
   * - 17
     - Halving Mp1's units only doubles the latch time (about 4 to 6 us at
       ss_cold by estimate), inside the 10 us burst period, so a model fault
       chosen that way fails no row.
     - The model's planted fault may not be caught
     - The model's fault draws C_a 16 um square where 4 um was meant, in the
       latch's schematic and layout script together, and rebuilds the GDS.
       Node a then carries about 0.6 pF (631 fF in the fault run's model fit
       at ss_cold), and a 1 V spike sets neither the transistors nor the
       model, whose C_a is fitted from the drawn latch.
     - [[fault]] tests/faults/ca_side_as_area.patch on model_burst, caught
       at every corner (burst_count 0) by ``signoff run signoff/havel.toml
       --only faults`` of 2026-12-24 on the extracted core
   * - 18
     - A channel latch copied from the main one comes up set after a supply
       collapse and on a 1 us power-up ramp, whatever its detecting device
       saw, so up would read 111 after the -6 V pulse.
     - Wrong up code for negative stresses; false codes at power-up
     - Node a of an up channel carries no capacitor to vss. Its capacitance
       is gates and poly over a well on vdd, so node a rides the supply. A
       supply-good node, charged from vbp and dragged down by a collapse or
       a fast ramp, holds the up detectors off while the supply recovers.
     - project rows up_code_expo_neg, up_code_powerup, dn_code_powerup,
       code_clear_powerup and up_code_idle at every corner; dn_code_idle,
       missed at tt, ff_hot and fs and listed in signoff/pending; the
       planted fault tests/faults/up_filter_on_node_a.patch (40 fF from
       node a to vss, up_code_expo_neg reads 3 at every corner)
   * - 19
     - An nfet with its source on a dn node clips the node near -0.65 V, so
       its capacitor loses charge in the -6 V pulse and the node returns
       high, firing the clamp or an up bit.
     - Breaks clamp_release_expo_neg; false up bits
     - Separate up and dn nodes, none with a junction to the substrate or a
       rail's well. Each dn detector sits in an isolated p-well whose body is
       its node. The up nodes reach only gates and return through poly
       resistors to a bias node.
     - project rows gate_low_* and gate_high_* on rc and the six converter
       nodes, well_reverse_* (reverse bias of the p-well junctions, read
       from the nodes because the kit's junction model stalls the transient,
       doc/notes/dn_pwell_diode.rst), clamp_release_expo_neg and
       up_code_expo_neg at every corner
   * - 20
     - The converter's capacitance lowers the 1 V spike's overshoot, and a
       2 ns spike needs more drive than a 50 ns pulse, so a window found with
       the EFT shape alone passes while the spike reads up = 001.
     - The spike's up code fails unseen
     - The command bench levels finds every threshold with the spike shape
       and the EFT shape, and both rows of each bit hold its window. The
       pin figures are taken with the converter fitted.
     - the levels rows (two a bit) and up_code_spike at every corner,
       up_code_mismatch over 40 samples at tt
   * - 21
     - A level register that ORs in the synchronised code bits is set again
       one cycle after a firmware clear while the bit is still high.
     - Firmware sees an event that did not happen
     - Each level bit is set by its synchronised rise, as sticky is.
     - logic_bench (clear while a code bit is high, reset released while a
       bit is high, bits rising a few ns apart); the planted fault
       tests/faults/level_from_sync.patch, 979 failures
   * - 22
     - clear_us started when the loaded pins reached the level. Seven set
       latches hold the pins about 20 mV low, so the pins reach it only when
       the latches clear and clear_us reads near 0.
     - powerup_clear could pass a 30 us clear
     - clear_us and code_clear_us start at the time in the deck at which the
       open-circuit source reaches the level.
     - tests/test_measure.py, ramp loaded by set latches; powerup_clear and
       code_clear_powerup at every corner
   * - 23
     - The oxide on rc sees V(rc) - V(vss), -3.06 V at tt in the -6 V pulse,
       and no row bounded it.
     - A gate-oxide overstress that can grow unseen
     - Rows on the least and greatest V(node) - V(vss) of rc and of each
       converter node in the four large stresses, and the README states the
       stress across the oxide.
     - project rows gate_low_* (at least -3.6 V) and gate_high_* (at most
       2.0 V) on expo_pos, expo_neg, sine_pos and sine_neg
   * - 24
     - The stretch row detect_small_spike was pending with one analysis and
       no recorded attempt.
     - It could not stand at a release
     - Three attempts with a fast CR branch on node a are recorded. The third
       flags the spike in a scratch copy but needs a sixth drawn block, a
       new port on the drawn latch, 167 nA more idle current and a junction
       on its CR node, so it was not adopted.
     - doc/notes/small_spike_attempts.rst; the pending row
       detect_small_spike
   * - 25
     - The README gave the table of results in its fifth section.
     - A reader cannot see the results first
     - The README opens with the design, its block diagram and the table of
       results.
     - README
   * - 26
     - Node a of a dn channel had no capacitance to vdd and lagged every fast
       rise: the idle bench's 20 us ramp gave dn = 111 at tt, ff_hot and fs,
       and dn0 rose on the +5 V pulse's edge at ss_cold.
     - dn_code_idle and dn_code_expo_pos missed
     - C_a, 8 fF of MIM from node a to vdd in every dn latch, so node a rides
       the supply and a dn bit sets only through its detector.
     - dn_code_idle, dn_code_expo_pos and the powerup rows at every corner;
       scratch idle decks with 30 and 50 us ramps at tt, ff_hot and fs
       (doc/notes/dn_false_codes.rst); the planted fault
       tests/faults/dn_node_a_on_vss.patch, caught by dn_code_idle
   * - 27
     - dn1's gate was on vss and dn2's on d1, so their thresholds carried the
       nfet's whole vth spread over alpha, and C_a pushed them out of their
       windows.
     - The repair of case 26 broke the windows
     - dn1 and dn2 are gated from nodes g1 and g2, which rest on vg_dn, the
       level of a wide replica of the detector, through their own R, and
       which carry an attenuator of their own. Each threshold is the
       replica's gap over the difference of two alphas.
     - levels rows dn1_spike, dn1_eft, dn2_spike and dn2_eft at every corner
   * - 28
     - The p-well junction of each dn detector was in no simulation.
     - Simulated thresholds differ from the silicon's
     - The junction is carried as in case 32.
     - levels rows and well_reverse rows, with the junction in the fixture
   * - 29
     - A set dn channel held only the next lower bit, and the -6 V pulse's
       dn = 111 was explained by the return of the supply rather than by the
       deficit of node a made during the reversal.
     - code_bubble_expo_neg failed with 8 fF on node a
     - Each set dn channel holds every lower bit through a copy of its Mp2,
       and the latch's comments give the reversal-time mechanism.
     - code_bubble_expo_neg at every corner. Scratch copies with only the
       next lower bit held (five corners) or with no bit held (tt, ss_cold,
       ff_hot) also read 0 ns, so no bench at a corner exercises the holds
       (doc/notes/dn_false_codes.rst).
   * - 30
     - Tracking through a fixed gate bias needs a low alpha, which
       forward-biases the p-well in the -6 V pulse.
     - well_reverse_expo_neg would fail
     - Every d node keeps alpha at 0.5 or more; dn2 stays on a
       difference of two nodes; tracking comes from the rest level of g1 and
       g2.
     - well_reverse rows on the four large stresses; levels rows
   * - 31
     - The clamp's drain junction carries 12.8 to 14.7 uA of displacement
       current in the 150 mV step with the channel off.
     - step_clamp would fail on the drawn clamp
     - The clamp's sources come out as vssc, read through the fixture's 0 V
       source.
     - not built yet: the pending row clamp_source_pin, until the clamp
       array and the macro are drawn
   * - 32
     - Magic extracts no junction for an isolated p-well, and a diode or
       capacitor in a drawn cell's netlist fails LVS or vanishes in the
       macro's extraction.
     - Sign-off would pass a window that the drawn part misses
     - Magic's extraction of the drawn dn latch gives the p-well as the
       detector's body node and only a linear 1.55 fF to the deep n-well,
       with no junction device (doc/notes/dn_pwell_extraction.rst). The
       rest of the kit's zero-bias junction for the drawn well (12.90 um2,
       21.12 um of edge, 12.55 fF at tt), 11.0 fF, is an element of the
       benches' fixture on the labelled nets xdut.d0 to xdut.d2, sized by
       layout/pwell_figures.py and stated as an estimate.
     - every bench on the fixture, the levels rows among them
   * - 33
     - The -6 V pulse dragged vg_dn to -0.51 V through its feed's drain
       junction, and only the 5 nA feed returned it.
     - A dip one burst period after a collapse graded low
     - A vdd-gated nfet between vg_dn's feed and vg_dn keeps the junction
       off it; vg_dn sits on a 96-fold replica whose gate holds it.
     - recovery bench: recovery_dn_code_dip and bias_back_recovery, the
       slowest return of twelve bias and CR nodes (at most 10 us), at every
       corner
   * - 34
     - Ten EFT-shaped -2 V pulses raised no flag with the converter fitted,
       while dn graded each one, and the capture followed the flag alone.
     - Firmware missed a near-collapse dip
     - The capture's event is a rise of the flag or of any code bit, merged
       for 3 cycles.
     - logic_bench cases; capture_dip rows at every corner
       (doc/notes/capture_event.rst)
   * - 35
     - The plan asked the recovery bench for a flag on the dip, which no
       correct design raises.
     - A row that no correct design meets
     - The recovery bench counts flags for the two pulses and the spike
       only; the dip reaches firmware through the capture event.
     - recovery_flag_pulse, recovery_flag_spike and
       recovery_flag_second_pulse; capture_dip rows
   * - 36
     - The -6 V pulse dragged vref_up to -0.62 V, and a 1 V spike 10 us later
       read up = 001 or 000.
     - Every up code in a burst after a collapse graded low
     - vref's feed reaches it through a diode-connected nfet, which turns
       off when the feed's junction pulls the feed down
       (doc/notes/up_bias_recovery.rst).
     - recovery_up_code_spike and bias_back_recovery at every corner
