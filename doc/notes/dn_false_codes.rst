..
   ---------------------------------------------------------------------------
   dn_false_codes.rst  dn bits on the idle ramp and after the +5 V pulse
   ---------------------------------------------------------------------------

dn bits on the idle ramp and after the +5 V pulse
=================================================

Two dn rows were missed by the dn channels before their repair (signoff sim
of the idle and expo_pos benches at the five corners, schematic converter,
extracted core, 2026-12-24). This section and the next two record them and
the five changes tried first; the repair that meets both rows follows under
Repair.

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

Repair
======

The repair changes the dn cells as the plan's section on dn channels whose
node a rides the supply asks. Each figure below is from signoff sim of one
bench at one corner on the repaired cells (schematic converter, extracted
core, 2026-12-24), unless it says scratch; the thresholds are from the
levels bench after the last trim of g2 below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - What it did
   * - C_a, 8 fF of MIM (2 um square) from node a to vdd in every dn latch,
       so that node a rides the supply and only the detector sets the
       channel
     - dn_code_idle reads 0 at all five corners (3 at tt, ff_hot and fs
       before); scratch copies of the idle deck with 30 and 50 us ramps read
       0 at tt, ff_hot and fs. dn_code_expo_pos reads 0 at all five corners
       (1 at ss_cold before). The powerup bench's 1, 10 and 100 us ramps set
       no code bit at any corner (code_clear_us 0). The -6 V pulse still
       reads dn = 3 at every corner: the detectors pull node a down while the
       supply is reversed, and C_a carries that deficit back up with vdd.
   * - dn1 and dn2 gated from g1 and g2, nodes of their own attenuators that
       rest on vg_dn through their own R; the detector's source and body stay
       on its d node
     - Each threshold is vg_dn's gap under the nfet's vth over the
       difference of the d and g alphas, so vth's spread no longer enters it.
       dn1's thresholds lie in 0.955 to 1.242 V over the corners and shapes
       (0.940 to 1.285 V before), dn2's in 1.593 to 1.964 V (1.505 to
       2.072 V before). In a 2 ns dip the alphas read 0.58 (d1), 0.21 (g1),
       0.87 (d2) and 0.65 (g2) at tt (recovery bench, read at its dip), so every d node keeps
       0.5 or more and well_reverse_expo_neg reads 0.42 V at ss_cold and
       0.56 V at tt.
   * - vg_dn from a 96-fold replica (768/0.15 um) fed with 2.5 nA, the feed
       reaching it through an nfet gated by vdd
     - vg_dn rests at 0.200 V (tt) and 0.250 V (ss_cold). In the -6 V pulse
       it falls only to -0.099 V (tt) and -0.025 V (ss_cold), and is back
       within 10 mV in 0.45 us (tt) and 0.55 us (ss_cold), against -0.51 V
       and -0.126 V 10.9 us later before. The nfet is off while the supply is
       down, so the feed's drain junction no longer drains vg_dn.
   * - att0's alpha raised to about 0.78 (MIM 14.83 and 5.48 um square)
     - Keeps dn0 in its window with vg_dn's wider gap: 0.578 to 0.676 V over
       the corners and shapes.
   * - R of att1 (0.50 Mohm) and att2 (0.30 Mohm), d and g nodes alike
     - Time constants of about 0.25 and 0.15 us. The shorter one gives back
       part of an EFT-shaped dip within its decay, which narrows the split
       of dn2's spike and EFT thresholds.
   * - each set channel holds every lower bit (a copy of Mp2 onto each lower
       q)
     - code_bubble_expo_neg reads 0 ns at every corner. Scratch copies with
       only the next lower bit held (five corners) or with no bit held (tt,
       ss_cold, ff_hot) also read 0 ns, because dn0's latch outlasts the
       others in these runs, so no bench at a corner exercises the holds.
       They are kept for the order under mismatch and once the latches are
       drawn.
   * - the p-well junction of each detector as an element of the fixture on
       xdut.d0 to xdut.d2 (an estimate of 23 fF at zero bias)
     - Enters every bench and the levels search. Its effect was not run
       apart from the other changes.
   * - g2's alpha trimmed in three steps (MIM 12.68 to 12.90 um to vdd, 9.44
       to 9.15 um to vss), and g1's once (6.92 to 7.04 um, 14.2 to 14.14 um)
     - dn2's EFT threshold at sf went from 1.513 to 1.581, 1.611 and
       1.628 V, and its lowest over the corners from 1.513 to 1.593 V
       (ff_hot), with its highest 1.964 V (ss_cold, spike shape); dn1's
       lowest went from 0.948 to 0.955 V (sf), with its highest 1.242 V
       (ss_cold).

With these changes the dip bench (a 1.40 V dip of the spike's shape) reads
dn = 2 and up = 0 at every corner and in 40 mismatch samples at tt, and the
recovery bench reads up = 2 for the spike and dn = 2 for the dip at every
corner, with every bias and CR node back within 10 mV of rest at most 2.8
(ff_hot) to 6.7 us (ss_cold) after an event; the slowest is the up
channels' sg.

The feeds of vg_dn and of vref_up are kept from their bias nodes in a
reversal by two different single devices: an nfet gated by vdd here, and a
diode-connected nfet in the up bias (note "Up bias nodes after a supply
reversal"). They were designed apart. Both turn off while the supply is
reversed, and both nodes return within the recovery bench's 10 us; neither
form was tried in the other cell.

The planted fault tests/faults/dn_node_a_on_vss.patch wires C_a to vss, and
dn_code_idle reads 3 at tt, ff_hot and fs (0 at ss_cold and sf) in the
planted-fault run of the sign-off run of commit e5104ab (README, section 2).
