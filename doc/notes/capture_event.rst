..
   ---------------------------------------------------------------------------
   capture_event.rst  Capture event and its merge window
   ---------------------------------------------------------------------------

Capture event and its merge window
==================================

1 Event
-------

The capture block counts disturbances, not flags. An event sets sticky and
adds one to count, which saturates at 255. It is a rise of the flag or of any
of the six code bits, each taken after its own two-stage synchroniser and rise
detector. The first rise opens a merge window of three clock cycles (60 ns at
50 MHz). A rise of another input in those three cycles belongs to the same
disturbance and is merged, so a spike with its up bits, or a -6 V pulse with
its dn bits, counts once. An input that rises a second time, inside the window
or after it, starts a new event, because its latch has cleared and set again.
A dip that raises dn bits and no flag is therefore counted, which the flag
alone missed (design review, cases 34 and 35).

The window does not change the level register. Each code bit's rise still sets
its own bit, by a rise and never by a high level (design review, case 21).

2 Clear and reset
-----------------

The table gives what a firmware clear leaves for each cycle in which it can
meet an event.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Clear written in
     - count afterwards
     - Merged rise's level bit
   * - the event's cycle
     - 1
     - set
   * - the cycle of a merged rise
     - 0
     - set
   * - a later cycle of the window
     - 0
     - set only if it rises in or after the clear's cycle

A merged rise is never counted, even after a clear, because its disturbance
has already been counted once. Reset empties the window with the counters. A
code bit that is already high at reset release counts as one rise, as the flag
does, and the flag and code bits that are high together at the release make
one event.

3 Window length
---------------

The rises of one disturbance were measured at the bridge threshold of the
capture benches, V(vdd)/2 against ground at the corner's nominal supply, by
linear interpolation between the deck's time points. The spike, +5 V and -6 V
rows come from the spike, expo_pos and expo_neg benches, the dip and the
second spike rows from the capture_dip bench (`signoff sim signoff/havel.toml
BENCH --corner C --samples 0`, schematic converter, extracted core,
2026-12-24). The table gives the time of each first rise from the start of
the stress and the spread between the earliest and the latest.

.. list-table::
   :header-rows: 1
   :widths: 16 12 52 20

   * - Stress
     - Corner
     - First rises (ns)
     - Spread (ns)
   * - 1 V spike
     - tt
     - flag 1.57, up0 2.02, up1 2.53
     - 0.97
   * - 1 V spike
     - ss_cold
     - flag 1.78, up0 2.44, up1 3.17
     - 1.40
   * - 1 V spike
     - ff_hot
     - flag 1.39, up0 1.74, up1 2.28
     - 0.88
   * - +5 V pulse
     - tt
     - flag 0.48, up0 to up2 0.52, dn0 to dn2 0.49
     - 0.04
   * - +5 V pulse
     - ss_cold
     - every bit 0.31
     - 0.00
   * - +5 V pulse
     - ff_hot
     - flag 0.47, up0 to up2 0.58 to 0.59, dn0 to dn2 0.52
     - 0.12
   * - -6 V pulse
     - tt
     - flag 131.02, dn0 to dn2 130.76 to 130.77
     - 0.26
   * - -6 V pulse
     - ss_cold
     - flag 220.70, dn0 to dn2 220.61
     - 0.09
   * - -6 V pulse
     - ff_hot
     - every bit 98.33
     - 0.00
   * - 1.40 V dip
     - tt
     - dn0 and dn1 2.67, no flag
     - 0.00
   * - 1.40 V dip
     - ss_cold
     - dn0 2.87, dn1 2.92, no flag
     - 0.05
   * - 1.40 V dip
     - ff_hot
     - dn0 and dn1 2.52, no flag
     - 0.00
   * - 1.40 V dip
     - sf, fs
     - dn0 and dn1 2.68 and 2.69 to 2.70, no flag
     - 0.01
   * - 1 V spike after the dip
     - sf, fs
     - flag 1.49 and 1.67, up1 2.46 and 2.62
     - 0.97, 0.95

The widest spread is 1.40 ns, from the flag to up1 in the spike at ss_cold.
In the +5 V pulse the dn outputs follow the vss pin, which rises to about
1.9 V against ground, and read high for 25 to 34 ns. At ss_cold dn0 also sets
(113 ns), the false code on the pending list. They all rise with the flag. In
the dip
the flag peaks at 0.36 V (tt), 0.28 V (ss_cold) and 0.37 V (ff_hot) and never
reaches the threshold.

Rises less than one clock period apart are sampled on the same edge or on
successive ones. Either synchroniser can then add one cycle when its first
stage resolves a metastable sample late. Two rises d apart can therefore
reach the rise detectors up to ceil(d / 20 ns) + 1 cycles apart. For the
measured spreads that is two cycles. The window of three cycles holds every
spread up to 40 ns, which leaves 38.6 ns of margin over the widest spread
measured. The margin is kept for what the runs do not include: mismatch, and
an excursion just past a bit's threshold, where its latch can set later than
at the amplitudes above.

A longer window would merge more of a second disturbance. Because a repeated
input always starts an event, only a second disturbance that begins within
60 ns of the first and raises none of the same inputs is merged, and its code
bits still set the level register.

4 Verification
--------------

The self-checking testbench of the block (run by the logic bench) checks the
event with a cycle model that merges rises by the same rule, and with a count
taken from the stimulus alone at quiet points. Besides the earlier cases it
drives each code bit alone, the flag with the codes of the spike, the -6 V
pulse and the +5 V pulse at spreads of 0 to 2 ns across a clock edge, a second
input 0 to 4 cycles after the first, each input rising twice inside a window,
a clear in the event's cycle, in a merged rise's cycle and after it, and a
reset inside a window. It fails when the model has not met a code-only event,
a merged rise, a rise in the window's last cycle, a rise in the cycle after a
window, a repeated input in a window, or a clear in either cycle of a merge.

The table gives failures for scratch copies of the block with the merge
changed, against the committed testbench (Icarus 13.0, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Change to the block
     - failures
   * - none
     - 0
   * - window of two cycles
     - 96
   * - window of four cycles
     - 96
   * - a repeated input merged like any other
     - 168
   * - no merge, every rise an event
     - 3728
   * - the flag's rise alone, as before
     - 9571

The capture_dip bench runs the 1.40 V dip (source -1.44 V) on the whole
circuit with the block in d_cosim, and the 1 V spike 10 us later. The dip must
count one event and the spike one more, with level_up and level_dn at 2.
