..
   ---------------------------------------------------------------------------
   dn_latch_layout.rst  Drawing the dn channel latch
   ---------------------------------------------------------------------------

Drawing the dn channel latch
============================

havel_dn_latch is one cell that the top level places three times side by
side. Its rails, their implants and vbp run across the whole width, so the
copies abut, and g and d leave at the top edge and q, qn1 and qn2 at the
bottom on met2 stubs. The detector's p-well is the hole of an n-well ring
over the deep n-well, 1.41 by 9.15 um: 0.34 um of n-well spacing on each
side of the diffusion, the p+ tap under the source end (0.27 um from the
diffusion, 0.13 um from the n-well) and 0.34 um above the drain end. The
ring's n-well runs into the pfet row's, so the whole cell has one n-well,
and Magic's rule of 4.5 um from a deep n-well to another n-well does not
apply.

Two rule failures were met and mended.

- capm.11 (Magic): C_a's bottom plate was first taken down to the vdd rail
  by a met3 strip below the plate. Magic's rule counts met3 beyond the
  plate's outline as unrelated to the MIM, and the strip came within 0.66 um of the
  capm corner, under 1.34 um. The via stack now sits on the plate's own
  landing, and met1 runs down to the rail.
- nsdm.1 and psdm.1 (KLayout, three copies side by side in a scratch row):
  the rail taps' implants stopped 0.175 um from each edge, 0.35 um apart
  between copies, under 0.38 um. The rail implants now cross the whole
  width, so neighbouring copies share them. The scratch row was then clean
  in both decks.

Latch time after extraction
---------------------------

Extraction adds about 6.5 fF to node a beside the two 8 fF MIMs: the
detector's drain column along its source (1.56 fF to d), the met4 joining
the plates and the met2 down to the pfet row (2.86 fF to vdd, 0.91 fF to
vss). The dn_latch block bench gave these latch times (signoff sim of
signoff/havel_core.toml, one run at each corner).

=========  ================  =================
Corner     Schematic (us)    Extracted (us)
=========  ================  =================
tt         3.69              4.54
ss_cold    5.02              6.03
ff_hot     2.70              3.43
=========  ================  =================

The schematic already ran past the 0.3 to 3 us that the architecture
(section 9, Capture) gives a code bit, and the extraction took it further.
Mp1 became three 1/2 units of MPB in parallel (about 31 nA at tt), drawn
side by side left of the first, and the block row now bounds the latch
time by the code bit's span, as the up channel's row does. The extracted
cell gives 1.63 us (tt), 2.15 us (ss_cold) and 1.24 us (ff_hot) (dn_latch
bench, one run at each corner). Mp1 conducts only while node a is below
vdd, so the idle current is unchanged. On the schematic converter the three
units gave dn = 3 with no bubble in the -6 V pulse and dn = 2 in the dip at
ss_cold, and dn = 0 on the idle ramp at tt.

Top level on the extraction
---------------------------

With the drawn latch in the three dn channels (one Mp1 unit, before the
change above) and the fixture's junctions sized from the drawn well, every
dn threshold rose (levels bench, one run at each corner, schematic
converter otherwise, extracted core). The fixture
now carries 12.6 fF on each d net instead of the 22.8 fF of its first
estimate, which lowers each d node's alpha, and node a carries the wiring
above. The table gives the spike and EFT thresholds, the earlier figures
first (the sign-off run of the README, first estimate of the junction).

=====  =======================  =======================
Bit    tt (V)                   ss_cold (V)
=====  =======================  =======================
dn0    0.654, 0.646 to          0.663, 0.578 to
       0.675, 0.655             0.683, 0.589
dn1    1.202, 1.013 to          1.242, 0.969 to
       1.244, 1.056             1.286, 1.010
dn2    1.908, 1.633 to          1.964, 1.698 to
       1.975, 1.704             2.028, 1.780
=====  =======================  =======================

Every threshold stayed in its window, but dn1's spike threshold at ss_cold
was 14 mV under the window's 1.30 V. One unit of g1's attenuator was moved
from vdd to vss afterwards (note "Unit counts of the drawn attenuators").
