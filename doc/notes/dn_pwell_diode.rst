..
   ---------------------------------------------------------------------------
   dn_pwell_diode.rst  Kit model of the p-well junction stalls the transient
   ---------------------------------------------------------------------------

Kit model of the p-well junction stalls the transient
=====================================================

Each dn detector sits in an isolated p-well whose body is its CR node. The
p-well to deep n-well junction was first drawn into the channel cell as
sky130_fd_pr__model__parasitic__diode_pw2dn (area 36 um2, perimeter 24 um,
anode d, cathode vdd).

With it the idle bench at tt took 9 minutes instead of 6 s, d2 wandered
between 0.8 and 1.5 V for 40 us after the ramp, and the supply current
jumped by microamperes from step to step (scratch copy of the idle deck,
schematic converter, extracted core, 2026-12-24). The operating point was
also fragile: at ss_cold with area 24 um2 it came back with d2 at -0.51 V,
which relaxed over microseconds in a transient, so it was no DC solution.
Any change of area or of a probe source moved the failure to another corner.

The model carries a series resistance of 0.9 nohm per unit area. A copy of
the model with rs = 0, run in scratch only, gave a clean idle run in 6 s
with the expected 64 nA. The junction is therefore left out of the channel
cell. It is reverse biased in every run when V(d) - V(vdd) stays below
+0.6 V, which the stress runs read directly, and its 14 fF from d to vdd
is less than 3 % of each divider.

Since the repair of the dn channels the junction is carried after all, as
the drain junction of an off pfet on each labelled d net in the benches'
fixture (benches/fixture.inc). It was first sized for a 6 um square p-well,
and is now sized from the drawn well of havel_dn_latch (note "What Magic
extracts from an isolated p-well"). It stays outside the channel cell, so
LVS and a later extraction of the macro keep it (design review, case 32).
