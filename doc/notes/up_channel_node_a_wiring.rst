..
   ---------------------------------------------------------------------------
   up_channel_node_a_wiring.rst  Up spike thresholds raised by node a's wiring
   ---------------------------------------------------------------------------

Up spike thresholds raised by node a's wiring
=============================================

Node a of an up channel carries no capacitor of its own. To set the channel
within a 2 ns spike the detector must pull node a about one pfet threshold
below vdd, so any wiring on node a is charge that the spike must remove, and
charge that Mp1 must put back before the bit clears.

The first drawing of havel_up_channel laid R_fb across the cell between the
nfet rows and the pfets, with both free ends at the right edge. Node a ran
from the cascode's drain up across the resistor to a met2 bar of 14 um,
which joined Mp2's gate at the left edge to R_fb at the right. Magic
extracted about 4.9 fF on node a, 0.9 fF of it to vss. The channel's latch
time rose from 1.0 to 1.1 us to 1.7 to 1.9 us (up_channel block bench), and
the levels bench found every spike threshold 31 to 67 mV higher while the
EFT thresholds moved by at most 18 mV. At ss_cold up1's spike threshold
reached 0.828 V, 22 mV inside its 0.85 V limit.

The channel was redrawn around node a. The pfets' gates face up, the
cascode sits directly under Mp1B's drain, Mp2 and Mp3 lie beside Mp1B, and
R_fb (six segments of 8 um) lies above the pfets with both free ends over
them. Node a is now a 3 um met1 run from the cascode into Mp1B's drain and a
3 um met2 bar over the two gates to R_fb, 2.6 fF in all (1.1 fF to vdd,
0.45 fF to vss). x and f shortened in the same step, to 1.45 and 1.76 fF.
up1's spike threshold at ss_cold is now 0.805 V (levels bench, same netlists).

The remaining difference from the schematic comes from R_fb. Drawn as six
segments of 8 um, it is 53.5 kohm against 48.7 kohm for the schematic's one
device of 48 um, because each segment carries its own contact head and end
length (ngspice operating point at tt with the kit's combined models, in
which res_high_po_0p35, the name Magic extracts, is res_high_po of 0.35 um
width). Each segment also adds the capacitance of its two heads. The
lower contest current lowers the EFT thresholds, and the heads' capacitance
is part of what keeps the spike thresholds above the schematic's.

The table gives the up thresholds as the pin excursion of the spike shape
and then of the EFT shape (signoff sim levels at tt, extracted core and
extracted bias blocks, the rest of the converter schematic, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Channel netlist
     - up0 (V)
     - up1 (V)
     - up2 (V)
   * - schematic
     - 0.568, 0.537
     - 0.791, 0.769
     - 1.153, 1.127
   * - first drawing
     - 0.599, 0.531
     - 0.833, 0.758
     - 1.216, 1.116
   * - redrawn
     - 0.580, 0.530
     - 0.811, 0.751
     - 1.182, 1.106

The next table gives the channel's latch time from the up_channel block
bench (signoff sim on signoff/havel_core.toml, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Channel netlist
     - tt (us)
     - ss_cold (us)
     - ff_hot (us)
   * - schematic
     - 1.054
     - 1.107
     - 0.988
   * - first drawing
     - 1.864
     - 1.699
     - 1.880
   * - redrawn
     - 1.756
     - 1.757
     - 1.733
