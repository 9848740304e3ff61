..
   ---------------------------------------------------------------------------
   dn_spike_threshold.rst  dn thresholds of the spike far above the EFT's
   ---------------------------------------------------------------------------

dn thresholds of the spike far above those of the EFT shape
===========================================================

The first cut of the dn channels copied the main latch more closely: C_a of
8 fF from node a to vdd, Mfb 0.42/2 um, a 4/0.5 um detector and dn1 gated
from vg with an alpha of 0.38. A scratch search at tt (schematic converter,
extracted core, 2026-12-24) found the EFT-shape thresholds inside their
windows (dn0 0.658 V, dn1 1.116 V, dn2 1.939 V of pin dip) but those of the
spike shape far above (0.845, 1.514 and 2.135 V).

The detector must remove C_a's charge within the 2 ns spike, and near its
threshold it works in moderate inversion (1.9 uA/um at Vgs 0.7 V for L 0.5,
gm/ID table at tt), where each factor in current costs a large step in Vgs.
In the EFT shape the same charge has tens of ns. Divided by dn1's low alpha,
the difference grew to 0.4 V at the pins.

The fix keeps the charge small and the holding current large. C_a is gone,
node a carries only the 8 fF kick capacitor to qb and device capacitance,
the detector is 8/0.15 um, Mfb is 0.42/0.5 um (about 4 uA, which the EFT
shape must also beat), and dn1 is gated from vss with an alpha of 0.6. The
same search then gave 0.652 and 0.622 V for dn0 and 1.143 and 1.018 V for dn1.

A first Mn2 of 0.42/20 um stopped ngspice at ss_cold (BSIM bin 41 of the
nfet reports a negative pclm). Mn2 is 0.42/15 um.

With a kick capacitor of 4 fF, dn2 at ss_cold tripped after a 2.1 V spike
and fell back 5 ns later, because after the kick node a sat only 0.83 V
below vdd, where Mp2 at 1.62 V and 0 C could not hold q against Mn2. An 8 fF
kick capacitor holds it, and the dn2 spike threshold at ss_cold came down
from 2.19 to 1.91 V (scratch search, same netlists).
