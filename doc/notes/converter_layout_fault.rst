..
   ---------------------------------------------------------------------------
   converter_layout_fault.rst  A layout fault in the drawn converter
   ---------------------------------------------------------------------------

A layout fault in the drawn converter
=====================================

The converter's planted layout fault is tests/faults/dn1_rest_on_vg.patch.
It lands d1's resistor on the vg bus of havel_dn_att1 instead of on the vss
rail, in the attenuator's schematic and in the layout script alike, so LVS
still matches and the benches simulate the fault's extraction. d1 then
rests on vg as g1 does, the dn1 detector loses the rest bias that sets its
gap, and its threshold rises past the dip bench's 1.40 V. On a scratch copy
with the patch applied the dip bench read dn_code 1 at tt (dn_code_dip
missed, signoff sim at tt, extracted core and converter, 2026-12-25).

A first candidate, one 2 um unit left out of d1's array to vdd (33 units in
place of 34, schematic and layout alike), was run on a scratch copy at all
five corners of the dip bench and read dn_code 2 at each, so no row caught
it. One unit is about 1 % of d1's capacitance and moves alpha_d1 by about
0.006, which raises dn1's threshold by about 17 mV, while the dip lies 0.15
to 0.20 V above dn1's spike threshold at every corner (levels bench, five
corners, extracted core and converter, 2026-12-25). No
bench holds a stimulus that close to a threshold, so a single unit is
below what the sign-off resolves. The attenuator rows of
signoff/havel_core.toml bound each split by the window it serves and would
not catch it either.

The two converter faults that were already planted edit a cell's schematic
only. Once the up channel and the dn latch were drawn, the benches
simulated their extraction and no longer saw the patch, so both patches
now edit the layout script too and carry the build line `make layout`.
With the regenerated patches, scratch copies read up_code_expo_neg 3 at tt
(up_filter_on_node_a) and dn_code_idle 3 at tt (dn_node_a_on_vss).
