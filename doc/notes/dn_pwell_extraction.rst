..
   ---------------------------------------------------------------------------
   dn_pwell_extraction.rst  What Magic extracts from an isolated p-well
   ---------------------------------------------------------------------------

What Magic extracts from an isolated p-well
===========================================

Each dn detector is an nfet_01v8 in a p-well inside a deep n-well (GDS
64/18) whose n-well ring is on vdd. The kit's pw2dn diode model describes
the junction between that p-well and the deep n-well, but a drawn cell is
simulated as Magic's extraction, so what Magic makes of the well decides
whether the junction is simulated at all.

Probe
-----

A scratch cell held the 8/0.15 um detector in a p-well of 1.41 by 9.15 um,
the hole of an n-well ring over a deep n-well 1.03 um larger on each side.
A p+ tap in the well was labelled pw, an n+ tap in the ring ring, the
source, drain and gate src, dr and gt, and a substrate tap outside sub.
Magic ran in batch with the kit's rc file (`gds read`, `extract all`, then
`ext2spice lvs` and a plain `ext2spice` with `ext2spice cthresh 0`).

The table gives what the two netlists held.

============================  =========================================
Item                          Magic's extraction
============================  =========================================
nfet body                     pw
junction device               none, in either netlist
pw to ring                    1.674 fF, a plain capacitor
pw node in the .ext file      12.90 um2 and 21.12 um, the drawn hole
ring to sub                   6.70 fF
============================  =========================================

The tech file ties its ps2dn diode to the photodiode layer only, so a plain
isolated p-well gives no diode. It does carry an area capacitance of the
p-well over the deep n-well, 120 aF/um2 (`defaultoverlap pwell well dnwell
dwell 120`), which gives 1.548 fF for the 12.90 um2 well. The rest of the
1.674 fF is coupling of the tap's metal and the gate to the ring. Magic
gives no perimeter term and no bias dependence for the junction.

Drawn cell
----------

`signoff extract signoff/havel_core.toml havel_dn_latch` gave the same
picture in build/extracted/havel_dn_latch.spice. XMD has its body and
source on d, no diode is on d, and d carries 2.19 fF to vdd (the well's
1.55 fF and the wiring over the ring), 1.56 fF to node a and 0.38 fF to vss
(its wiring over the substrate). The p-well is the same 12.90 um2 with
21.12 um of edge.

At tt the kit's pw2dn model gives this well 12.55 fF at zero bias
(0.382 fF/um2 and 0.361 fF/um), so the extraction carries 12 % of it, as a
linear capacitor. The benches' fixture carries the other 11.0 fF on each
d net as an off pfet's drain, sized by layout/pwell_figures.py. At 1.8 V of
reverse bias the two parts together give 8.98 fF against the kit diode's
8.46 fF (scratch AC deck at tt), because the extracted part does not fall
with bias.
