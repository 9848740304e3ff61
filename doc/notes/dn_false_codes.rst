..
   ---------------------------------------------------------------------------
   dn_false_codes.rst  dn bits on the idle ramp and after the +5 V pulse
   ---------------------------------------------------------------------------

dn bits on the idle ramp and after the +5 V pulse
=================================================

Two dn rows are missed by the dn channels as they stand (signoff sim of the
idle and expo_pos benches at the five corners, schematic converter,
extracted core, 2026-12-24).

- dn_code_idle: the idle bench powers VDD up from 0 in 20 us, and dn reads 3
  at tt, ff_hot and fs (0 at ss_cold and sf). Every dn latch comes up set
  during the ramp. Its node a has no capacitor of its own, and while the
  bias leg is not yet running nothing holds node a up with vdd, so Mp2 sees
  a low node a. The powerup bench's 1 and 10 us ramps set the same latches,
  which its rows allow, and they clear within 9.3 us.
- dn_code_expo_pos: after the +5 V pulse dn reads 1 at ss_cold (0 at the
  other corners).

Three changes to the dn channel latch were run on scratch copies of the
cells, the same benches and the levels bench (schematic converter, extracted
core, 2026-12-24). The figures below were read from their waveforms with
havel.measure and havel.levels.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 36

   * - Change
     - dn in idle (tt, ff_hot, fs)
     - dn in expo_pos, ss_cold
     - Windows
   * - 8 or 18 fF of MIM from node a to vdd
     - 0, 0, 0
     - 0
     - 8 fF moves dn1's spike threshold to 1.340 V at ss_cold (window 0.90 to
       1.30 V) and dn2's EFT threshold to 2.186 V at ss_cold and 1.491 V at
       ff_hot (window 1.50 to 2.10 V)
   * - 8 or 18 fF of MIM from q to vss
     - 0, 3, 2 (8 fF); 0, 3, 0 (18 fF)
     - 0
     - 8 fF moves dn2's spike threshold to 2.495 V at ss_cold
   * - 8, 18 or 32 fF of MIM from qb to vdd
     - 0, 3, 2 (8 fF); 0, 3, 0 (18 and 32 fF)
     - 0
     - not run
   * - none (the cells as they stand)
     - 3, 3, 3
     - 1
     - met at every corner, dn2's EFT threshold 1.505 V at ff_hot and
       2.072 V at ss_cold

The capacitor from node a to vdd mends both rows but spreads dn2's EFT
threshold over 0.70 V, more than its 0.60 V window, because the kick from qb
then moves node a less. The two rows stand on the pending list with the
figures of the cells as they stand.
