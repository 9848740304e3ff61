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
  other corners). In a scratch copy of that deck at ss_cold, which gives
  the same figures, q of dn0 peaks at 1.538 V against the 1.57 V
  half-supply of the pins at that moment, so the miss is close.

Five changes to the dn channel latch are listed below. The first three were
run on scratch copies of the cells with the same benches, and the first two
also with the levels bench (schematic converter, extracted core,
2026-12-24). The figures below were read from their waveforms with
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
   * - 8 fF of MIM from node a to vdd with C_k raised to 16 fF (4 fF
       with 12 fF)
     - 0, 3, 0 (4 fF: 0, 3, 1)
     - 0
     - not run
   * - power-up pull-down on q, Mq 0.42/0.5 um (0.42/0.3 um)
     - 0, 1, 2 (ff_hot: 0)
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

Power-up clear
--------------

The two changes above the last row were run later on scratch copies of the
idle, expo_pos and expo_neg decks that signoff sim writes, with the latch
cell replaced, in ngspice under the same start-up file, and read with
havel.measure (schematic converter, extracted core, 2026-12-24). The levels
bench was not run for either, because each already misses a code row.

In the idle deck at tt, Mp1 of dn1 carries 0.1 nA at 17 us, with vdd at
1.44 V and vbp 0.63 V below it, and 3.6 nA at 20 us, so nothing charges node
a until the end of the ramp and the bits fall at 22 us. At ff_hot q already
follows vdd in the first 0.1 V of the ramp, where the leakage of Mp2 and of
the Mpn above outruns the long Mn2.

A larger kick capacitor keeps the kick at half of qb's swing, but the 16 fF
also tie node a to qb, which sits at vss once q is high, and ff_hot still
comes up with dn 3. expo_pos reads 0 at ss_cold. With 16 fF more on node a, the dn bits after the -6 V pulse fall 4.68 us (tt) and 6.52 us
(ss_cold) after its start, against 2.57 and 3.57 us as the cells stand.

The power-up pull-down adds, in each latch, an nfet Mq from q to vss whose
gate p sits on 18 fF of MIM to vdd and is drawn to vss by a 0.42/15 um nfet
gated from vdd. p rides the ramp up to about 0.5 V of supply and Mq holds q
low meanwhile. p also jumps with vdd on the edge of the +5 V pulse, and
expo_pos reads 0 at tt, ss_cold and ff_hot. In the -6 V pulse, though, the
drain junction of the long nfet keeps p from following vdd far below vss, and
the returning supply carries p to 1.55 V above vss at 1.12 us (tt, Mq
0.42/0.3 um), while the long nfet is still off. Mq then meets the latches that
the pulse set:

- Mq 0.42/0.5 um: expo_neg reads 3 at tt and ff_hot but 0 at ss_cold, and
  dn0 still comes up set at ff_hot (its q is also pulled up by the Mpn of
  dn1), and dn0 and dn1 at fs.
- Mq 0.42/0.3 um: idle reads 0 at ff_hot, expo_neg 0 at tt.
- Mq 0.42/0.15 or 1/0.15 um: expo_neg 0 at tt.
- a diode-connected nfet (4/0.5 um) under the long nfet, so p lets go near
  1 V of supply: idle 0 at ff_hot, expo_neg 2 (Mq 0.42/0.5 um) or 0 (Mq
  0.42/0.3 um) at tt.

No size keeps the pull-down strong enough for the ramp and weak enough for
the pulse, because p rises faster after the reversal than on the ramp. A
clear of this kind needs a gate that stays low when the supply returns from
below vss, which no node of the dn cells provides.
