..
   ---------------------------------------------------------------------------
   long_nfet_stack.rst  Operating point lost with 20 um nfets in series
   ---------------------------------------------------------------------------

Operating point lost with 20 um nfets in series
===============================================

The up channel's current sinks were first two 0.42/20 um nfet_01v8 in
series. At ss_cold the top level's operating point failed (gmin and source
stepping, then the transient operating point) and every node read nan,
while tt, ff_hot, sf and fs solved.

A two-device deck at ss_cold (1.62 V, 0 C, diode-connected stack, 2026-12-24)
gave nan for any stack with a 20 um nfet above vss, with a 0.15 um device on
top as well, and solved for a single 20 um device with its source on its
body. Stacks of 4, 8, 10, 12 and 15 um solved. The model evidently fails for
a 20 um nfet whose source sits above its body at that corner. The sinks now
use 15 um devices.
