..
   ---------------------------------------------------------------------------
   attenuator_counts.rst  Unit counts of the drawn attenuators
   ---------------------------------------------------------------------------

Unit counts of the drawn attenuators
====================================

The four attenuator blocks are drawn as arrays of 2 um MIM squares, and
each capacitor of the schematic became a count of units. The first counts
matched the schematic's alphas on the extraction, but the EFT thresholds
rose at tt by 0.014 V (up0), 0.029 V (up1), 0.030 V (up2), 0.021 V (dn0),
0.027 V (dn1) and 0.033 V (dn2), while the spike thresholds moved by less
than 0.011 V (levels bench at tt, extracted attenuators, 2026-12-25, against
the same bench on the schematic converter).

The cause was the total capacitance of each node. Magic extracts each
resistor segment as res_high_po_0p35, which the kit's ngspice library gives
18 % more resistance than res_high_po of the same length (0.80 against
0.68 Mohm for 700 um, one operating point). The counts were cut by 15 %
to hold each node's time constant. The kit's combined models, which
signoff simulates, define res_high_po_0p35 as res_high_po of 0.35 um width,
so the drawn resistor has the schematic's resistance (with one more contact
head for each segment, 3 % for 700 um). The time constants fell by about
15 %, the nodes gave back more of each 50 ns EFT decay, and only the EFT
thresholds rose.

The counts now keep each node's total capacitance within 3 % of the
schematic's, and the alphas within 0.01 of it (attenuator benches at tt,
extracted). Two effects of the extraction were taken into the counts.
Magic adds 0.68 fF from each unit's top plate to its own bottom plate,
which scales with the count like the unit itself (9.25 fF at tt). The
wires, the resistor's contact heads and the lane to the node add 3 to 5 fF
to vss, which does not scale.

With the total capacitance restored, every dn threshold came back within
0.002 V of the schematic's at tt. The up EFT thresholds stayed 0.012 to
0.017 V higher, while the up spike thresholds fell by up to 0.022 V with
alphas up to 1.7 % higher. In a 0.3 V EFT-shaped overshoot u1 had fallen
to 0.581 of the pins' move 12 ns into the stress on the extraction,
against 0.590 on the schematic, and vref_up had risen by half as much
(up_divider deck rerun with the EFT shape, tt). The likely cause is that
each segment of the drawn resistor carries its own poly capacitance, so the
line draws charge from the node faster than the schematic's one device,
whose poly capacitance sits at its two ends. Every up threshold still keeps
the margin to its window that the schematic converter had, so the up counts
were left.

The unit's edge also widens the spread of alpha over the cap corners. The
combined models grow each MIM's side by 0.055 to 0.245 um, which moves a
2 um unit by -19 to +22 % and a 10 um square by -12 to +13 %, while the
wiring and junction loads on a node do not move with it. dn0's EFT
threshold at ff_hot rose to 0.687 V, 0.011 V closer to its 0.75 V limit
than on the schematic converter. d0 now has 47 units to vdd and 5 to vss
(alpha 0.872 at tt against 0.837 before), which puts it at 0.666 V.

The drawn dn latch and the fixture's junction sized from the drawn well
then lowered every d node's alpha a little, and dn1's spike threshold at
ss_cold rose to 1.285 V, 15 mV under its 1.30 V limit (levels bench, five
corners, extracted core and converter, 2026-12-25). One unit of g1 moved
from vdd to vss (10 and 41 units). dn1's alpha difference is then 0.441 at
tt (dn_att1 bench, 0.426 before the latch, the junction and the unit
changed), and the levels bench's next run put dn1's thresholds at 0.971 to
1.238 V over the five corners.
