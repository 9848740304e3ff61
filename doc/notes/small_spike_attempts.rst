..
   ---------------------------------------------------------------------------
   small_spike_attempts.rst  Three attempts at the 0.3 V spike
   ---------------------------------------------------------------------------

Three attempts at the 0.3 V spike
=================================

The stretch row detect_small_spike asks for a flag on a 0.3 V, 2 ns VDD
spike with 0.5 ns edges at tt. The detector misses it. The spike lifts rc by
0.29 V, and the latch sets only when rc reaches about 0.57 V, where Mn1 sinks
more than the 1.1 uA of Mfb. The 150 mV step with 5 ns edges lifts rc by
0.147 V and holds it for microseconds, and it must raise neither the flag
nor the clamp at any corner, so the set level cannot come down by much. The
HAVEL design review (finding 24) points at a fast CR branch of a few
nanoseconds, which sees the edges of the spike far more than those of the
step. All three attempts below take that route and add a pull-down on node
a, driven from a new block havel_fast that hangs on vbp.

1 Method
--------

Each attempt ran on a copy of the project outside the worktree. Since
``signoff sim`` simulates a drawn block from its layout, the copy's top level
instantiates a copy of the latch's extracted netlist with the new devices
added, and the new block as a schematic. The timer, clamp driver, input
inverter and buffer are extracted as in the project, and the clamp array is
schematic. A copy with the latch copy and an empty new block reproduced the
project's spike latch time (2.7434 us at ss_cold) and power-up clear time
(13.919 us at ss_cold) to every printed digit. The benches are the project's,
with probes on rc and the new nodes added to small_spike and step, and with
the new port of each latch copy in the leakage bench driven by a copy of the
new block at rest. Every run was
``signoff sim signoff/havel.toml BENCH --corner C --samples 0`` on
2026-12-24.

2 Attempt 1: replica-biased pull-down on node a
-----------------------------------------------

The branch is C_F (200 fF of MIM from vdd) and R_F (15 um of res_high_po)
to a bias node vbn, about 3.9 ns, with Mn3 (4/0.5 nfet) from node a to vss
and its gate on the branch node. vbn is a replica of 26 units of Mn3, fed by
one 1/2 pfet unit on vbp, so that Mn3 rests at 0.45 nA (leakage bench,
tt) and its spread tracks the replica. The 0.3 V spike lifts the branch node
by 0.233 V, which at the subthreshold slope raises Mn3's current a few
hundred times, to roughly 0.15 uA (estimate). Node a fell only to 1.763 V
and the flag was not asserted at tt.

The table gives the step bench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 14 14

   * - Corner
     - Branch-node rise in the step (V)
     - rc peak in the step (V)
     - step_flag
     - step_clamp (uA)
   * - tt
     - 0.083
     - 0.147
     - 0
     - 0.0004
   * - ss_cold
     - 0.090
     - 0.147
     - 0
     - 0.00002
   * - ff_hot
     - 0.075
     - 0.146
     - 0
     - 0.0134
   * - sf
     - 0.083
     - 0.147
     - 0
     - 0.0009
   * - fs
     - 0.083
     - 0.147
     - 0
     - 0.0002

The rest current already costs margin on node a. leakage_ratio fell from
1455 to 34.6 at ff_hot (37.3 at tt), below the 50 that the project designs
for, though above the specification's 10. A higher rest current was tried at
tt with the same branch (replicas of 8 and 2 units, and two Mn3 units on one
replica, which rest at about I_P1). Node a fell to 1.759, 1.743 and 1.694 V,
and none of them set the latch. With four Mn3 units on one replica the flag
no longer cleared, because Mn3 then outweighs I_P1. A single device on node
a cannot work, because a gate swing of 0.23 V gives a current ratio of a few
hundred, while the latch needs about 25 fC in 1 to 2 ns (10 uA or more)
and the rest current must stay below I_P1/50. In short decks with Mn3's
gate driven for 1 ns, the latch set only from a 0.9 V pulse.

3 Attempt 2: gain stage with a ratioed inverter
-----------------------------------------------

The branch (C_F 288 fF, R_F 8 um, about 2.3 ns) drives MA, an 8/0.5 nfet
biased from a replica of itself (four 1/2 pfet units on vbp). MA's drain amp
has a current-source load of four 1/0.5 pfets on vbp (about 400 nA, seven
times MA's rest current), so amp stays at vdd through the step. An inverter
with a strong pfet (1/0.15) and a weak nfet (0.42/2) reads amp and drives
Mn3 (4/0.5) on node a. At tt the spike lifted the branch node by 0.225 V and
pulled amp 0.540 V below vdd, but the inverter did not switch (its output
reached 0.09 V) and the flag was not asserted. Against the inverter's
nfet, which also adds about 7 fF of gate to amp (estimate), the pfet needs
amp well over 0.54 V below vdd.

The table gives the step bench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 14 22

   * - Corner
     - Branch-node rise (V)
     - amp below vdd (V)
     - step_flag
     - step_clamp (uA)
   * - tt
     - 0.076
     - 0.072
     - 0
     - 0.0004
   * - ss_cold
     - 0.083
     - 0.096
     - 0
     - 0.00002
   * - ff_hot
     - 0.069
     - 0.051
     - 0
     - 0.0134
   * - sf
     - 0.076
     - 0.086
     - 0
     - 0.0009
   * - fs
     - 0.076
     - 0.059
     - 0
     - 0.0002

A current-mirror comparator in place of the inverter (MA into a diode pfet,
mirrored into a node with a replica current sink) was also tried, in short
decks made from the tt small_spike deck with the spike moved to 0.1 us. It
set the latch only with about 240 nA of bias, because the sink's drain and
the mirror's gates loaded the sense node.

4 Attempt 3: gain stage with a pfet sense stage, reset from q
--------------------------------------------------------------

The refinement keeps the branch and takes all load off amp. MA (8/0.5, two
fingers with a shared drain) is biased from two replica units fed by one
0.42/0.5 pfet on vbp, so that its rest current (63 nA at tt) and its
400 nA load (4/0.5, two fingers) come from pfets of one length and keep
their ratio over the corners. amp drives only the gate of MPS (1/0.15 pfet).
MPS feeds the node sense against a current sink of about 100 nA (tt), biased
from a 10 nA pfet on vbp, so sense rises as soon as amp is a pfet threshold
below vdd. Two inverters then drive Mn3 (4/0.5) on node a. Once the latch is
set, q pulls sense low and, through an inverter, pulls amp up to vdd. The
netlist is in section 7.

At tt the spike lifted the branch node by 0.225 V (0.428 to 0.653 V), pulled
amp 0.969 V below vdd, and raised sense to 1.64 V. The flag was asserted
with a latch time of 2.334 us, and rc peaked at 0.291 V. The table gives the
step bench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 14 14 22

   * - Corner
     - Branch-node rise (V)
     - amp below vdd (V)
     - sense peak (V)
     - step_flag
     - step_clamp (uA)
   * - tt
     - 0.079
     - 0.127
     - 0.022
     - 0
     - 0.0004
   * - ss_cold
     - 0.085
     - 0.129
     - 0.020
     - 0
     - 0.00002
   * - ff_hot
     - 0.072
     - 0.103
     - 0.057
     - 0
     - 0.0134
   * - sf
     - 0.079
     - 0.066
     - 0.029
     - 0
     - 0.0009
   * - fs
     - 0.078
     - 0.283
     - 0.021
     - 0
     - 0.0002

The first form of this attempt had no reset from q. It met every row but
one, and the capture bench stopped at tt on a d_cosim time reversal
("time reversal in Icarus Shim VPI") at the first count edge, 50 ns after a
spike, so capture_count had no figure. After a 1 V spike amp was pushed to
-0.3 V by the falling supply and took about 80 ns to recover, and the solver
cut its step across that count edge. A pull-down on sense from q alone, a
series pfet on q above MPS, and an nfet follower from q onto amp each left
the same stop at one or two corners (sf and fs, sf and fs, ss_cold). The
pfet pull-up on amp from the inverted q gave count = 3 at all five corners.

5 Locked rows with attempt 3
----------------------------

The spike, expo_pos, expo_neg, sine_pos, sine_neg, train, powerup, idle,
leakage and capture benches were run at all five corners, and the model
bench at tt, ss_cold and ff_hot. Every locked row that these benches judge
was met at every corner run. The table gives the figures that the new block
moves, beside the same benches on the copy without it (no entry where that
copy was not run).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - latch_spike (0.04 to 9 us)
     - 2.496 (2.384)
     - 2.855 (2.743)
     - 2.080 (1.983)
     - 2.349
     - 2.631
   * - latch_expo_neg (0.04 to 9 us)
     - 2.580
     - 3.293
     - 1.850
     - 2.360
     - 2.780
   * - powerup_clear, worst ramp (at most 20 us)
     - 10.17 (9.92)
     - 14.22 (13.92)
     - 7.03 (6.84)
     - 10.80
     - 9.64
   * - idle_ua (at most 0.4 uA at tt)
     - 0.224 (0.057)
     - 0.128 (0.037)
     - 0.876 (0.524)
     - 0.152
     - 0.352 (0.072)
   * - leakage_ratio (at least 10 at ff_hot)
     - 3258
     - 2967
     - 969 (1455)
     - 2560
     - 3750
   * - model_agreement (at most 25 %)
     - 5.35 (0.95)
     - 1.42 (2.60)
     - 10.36 (5.94)
     -
     -

The specification binds static current at tt only, where the block adds
167 nA (XPR, MA and the sink's bias), so the 125 nA budget of the
architecture (section 4) no longer holds. At ff_hot, which no row binds, the
supply current rises by 0.35 uA. train_flags and capture_count were 3,
powerup_clamp at most 0.691 uA (sf), and every clamp release row 0 us, at
every corner.

Two stresses reach the branch. In the -6 V pulse the branch node swings to
-2.02 V against VSS (tt, expo_neg with the node written), a gate overstress
of MA like that of the gates on rc. Its return vbn carries the replica's
drain junction, which clips vbn at -0.71 to -0.79 V (ff_hot to ss_cold).
vbn then recovers on the replica's bias alone. At ss_cold it was at 0.034 V
of its 0.456 V rest 2 us after the pulse and at 0.312 V after 9 us. MA stays
off meanwhile, so no flag or clamp results, but a 0.3 V spike that follows
a -6 V pulse within some 10 us can be missed at ss_cold (not run).

6 Conclusion
------------

Attempt 3 is the best. It asserted the flag for the 0.3 V spike at tt, with
the latch extracted, the new block and the clamp array schematic, and kept
every locked row that was run at every corner. Attempts 1 and 2 did not
assert it, with node a at 1.763 and 1.766 V at best.

The project itself still misses the row (0, extracted core), because the
cells were not changed. Mn3 and the new port set on havel_latch make the
drawn latch unusable until its layout follows: with the schematic changed
alone, every bench of signoff/havel.toml stopped with "havel_latch can't be
extracted: the port set has no label on a drawn shape of the top cell" (copy
of the project, small_spike at tt). Adopting attempt 3 takes the following
work.

- Layout: Mn3 (4/0.5) in havel_latch with its drain on node a and the port
  set labelled, and havel_fast drawn as a sixth block. Its MIM capacitors
  take about 544 um2 (C_F 12 um square, C_N 20 um square), against a budget
  of 60,000 um2 of which 20,111 um2 are used. MA and its replica must match
  and sit together, as must the pfets on vbp.
- Configuration: havel_fast listed as a cell with its layout in the
  sign-off configurations, with a block bench and row of its own.
- Netlists: the latch's new port held at vss in every deck that instantiates
  havel_latch alone (the leakage bench, the latch, input inverter and timer
  block benches, and the latch decks that the model's fit writes), and the
  top level with xfast and a wire estimate on set.
- Review: the new block changes the architecture, so it goes through the
  design review that the specification asks for, including its gate stress
  and the vbn clipping of section 5.

Not run: the mismatch rows (40 samples at tt), the crossing runs, the levels
bench, the block benches of the drawn core and the planted faults.

7 Netlist of havel_fast
-----------------------

The block as run in attempt 3 has the ports vdd vss vbp set q. In the
listing mim stands for sky130_fd_pr__cap_mim_m3_1 and rhpo for
sky130_fd_pr__res_high_po, the MOS are the 01v8 devices, and junction areas
and the wire estimates (1 fF on fast and amp, 0.5 fF on sense and senseb)
are left out. The latch gains XMN3 (a set vss vss, nfet 4/0.5).

::

   XPR    vbn     vbp     vdd  vdd  pfet  w=0.42  l=0.5
   XMR1   vbn     vbn     vss  vss  nfet  w=8     l=0.5   nf=2
   XMR2   vbn     vbn     vss  vss  nfet  w=8     l=0.5   nf=2
   XCN    vbn     vss               mim   w=20    l=20
   XPT    vbs     vbp     vdd  vdd  pfet  w=1     l=2
   XNT    vbs     vbs     vss  vss  nfet  w=0.42  l=0.5
   XCF    fast    vdd               mim   w=12    l=12
   XRF    fast    vbn     vss       rhpo  w=0.35  l=8
   XMA    amp     fast    vss  vss  nfet  w=8     l=0.5   nf=2
   XPL    amp     vbp     vdd  vdd  pfet  w=4     l=0.5   nf=2
   XMPS   sense   amp     vdd  vdd  pfet  w=1     l=0.15
   XMNS   sense   vbs     vss  vss  nfet  w=4.2   l=0.5
   XMP1   senseb  sense   vdd  vdd  pfet  w=0.42  l=0.5
   XMN1   senseb  sense   vss  vss  nfet  w=0.42  l=0.5
   XMP2   set     senseb  vdd  vdd  pfet  w=1     l=0.15
   XMN2   set     senseb  vss  vss  nfet  w=0.42  l=0.15
   XMNR   sense   q       vss  vss  nfet  w=1     l=0.15
   XMPQ   qb      q       vdd  vdd  pfet  w=0.42  l=0.15
   XMNQ   qb      q       vss  vss  nfet  w=0.42  l=0.15
   XMPU   amp     qb      vdd  vdd  pfet  w=1     l=0.15
