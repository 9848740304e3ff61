..
   ---------------------------------------------------------------------------
   leakage_by_sources.rst  Leakage bench read by source currents
   ---------------------------------------------------------------------------

Leakage bench read by source currents
=====================================

1 Method
--------

A drawn block is simulated as Magic's flat extraction, where devices are
renumbered, so the leakage bench reads no device by name. It reads only the
sources on the latch's pins and on its labelled nets (a, vbp, rc, rcb and q).
Four copies of havel_latch sit in the deck, each with rc at VSS and rcb high.
The table gives what each copy holds and what is read from it.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Copy
     - Held
     - Reading
   * - xfree
     - node a swept, q free
     - trip level, where q falls through half the supply
   * - xbias
     - node a and q at VDD
     - I_B, the current of the copy's supply pin
   * - xon
     - node a driven, q at VDD, vbp free
     - I_P1, the current of node a's source
   * - xoff
     - node a driven, q at VDD, vbp at VDD (Mp1 off), own supply pin
     - off-state current on node a

In xoff, vbp and q are driven by sources of their own, so the copy's supply
pin carries exactly what flows from the pfet side into node a (the channel and
drain junction of MFB and Mp1). The nfet side (channel and drain junction of
Mn1) is that pin current less the current of node a's source. The off-state
current is the sum of the two magnitudes, and anything that a layout adds to
either side is included. leak_ratio is I_P1 at the trip level over that sum,
with node a held at VDD and at its trip level in turn, and the smaller ratio
is printed.

2 Agreement with the deck that read devices
-------------------------------------------

The earlier deck (benches/leakage.sp up to commit 08c9cff) read the drain
current and drain junction current of Mp1, Mn1 and MFB and the current of
R_B by name, and summed the magnitudes. Both decks were run on the schematic
with ``signoff sim signoff/havel.toml BENCH --corner C --samples 0`` at the
five corners on 2026-12-24, from copies that also printed the partial sums.
The table lists the readings of the earlier deck and the new one side by side.

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Corner
     - Trip level (V)
     - leak_ratio
     - I_P1 (nA)
     - Leakage at the trip level (pA)
     - Leakage at VDD (pA)
   * - tt
     - 0.741
     - 5014 / 5016
     - 21.092 / 21.094
     - 4.206 / 4.205
     - 2.144 / 2.145
   * - ss_cold
     - 0.494
     - 3782 / 3782
     - 14.717 / 14.720
     - 3.891 / 3.892
     - 1.644 / 1.644
   * - ff_hot
     - 1.035
     - 2664 / 2664
     - 29.700 / 29.695
     - 11.148 / 11.147
     - 10.123 / 10.141
   * - sf
     - 0.642
     - 4217 / 4216
     - 20.119 / 20.120
     - 4.771 / 4.772
     - 2.602 / 2.604
   * - fs
     - 0.837
     - 5724 / 5725
     - 22.066 / 22.067
     - 3.855 / 3.855
     - 1.949 / 1.950

I_B agrees to every printed digit (52.579 nA at tt, 36.674 nA at ss_cold,
74.077 nA at ff_hot, 50.119 nA at sf and 55.042 nA at fs). leak_ratio and
I_P1 agree within 0.03 % and the leakage within 0.2 %. The new I_P1 is the
whole current of node a, so it carries the few picoamperes of leakage as
well. The new leakage includes Mp1's own channel current when it is off,
which was below 0.001 pA at every corner (read by name in the copy only).

3 Cancellation in node a's current
----------------------------------

With Mp1 off, node a's current alone is the difference of the two sides, not
their sum. At the trip level the two sides are of similar size, as the table
below shows for the same runs.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - pfet side (pA)
     - nfet side (pA)
     - Node a's current (pA)
     - Sum of magnitudes (pA)
   * - tt
     - 3.179
     - 1.026
     - 2.153
     - 4.205
   * - ss_cold
     - 3.379
     - 0.513
     - 2.866
     - 3.892
   * - ff_hot
     - 3.110
     - 8.037
     - -4.928
     - 11.147
   * - sf
     - 3.478
     - 1.294
     - 2.184
     - 4.772
   * - fs
     - 2.892
     - 0.963
     - 1.928
     - 3.855

Read alone, node a's current would have shown 26 % (ss_cold) to 56 %
(ff_hot) less leakage at the trip level than the sum of magnitudes. At VDD
the pfet side carries below 0.001 pA and nothing cancels. At ff_hot the
printed leak_ratio would have been the ratio at VDD (2928) in place of 2664,
10 % high. The bench therefore takes the pfet side from the copy's own supply
pin and sums the two sides.
