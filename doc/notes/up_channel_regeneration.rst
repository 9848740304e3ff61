..
   ---------------------------------------------------------------------------
   up_channel_regeneration.rst  Up channel slow to latch in the 2 ns spike
   ---------------------------------------------------------------------------

Up channel slow to latch in the 2 ns spike
==========================================

In the up channel the detector contests R_fb's pull-up on node a, and x
(Mp2's drain) turns R_fb's switch off once node a has fallen. In the first
cut x was loaded by two 0.42/20 um nfets with their gates on vdd, and q was
Mp2's drain itself. The threshold search (scratch decks of the top level,
tt, schematic converter with the extracted core, 2026-12-24) gave the spike
shape 8 to 10 % above the EFT shape at every level, and q rose to 0.9 V
during spikes that did not set the latch, so a pass-or-fail read of q's
peak reported false thresholds.

Waveforms at the up1 threshold showed node a pulled fully down within the
spike while x rose at only 0.3 V/ns. In triode the long load's channel ties
about 30 fF from x to its gate on vdd, and during a 0.9 V spike x must climb
to within a vth of the raised vdd before the switch turns off. When the
spike ended first, R_fb pulled node a back.

A 0.42/0.15 um nfet now sits between x and the long devices, which keeps
their gate capacitance off x, and the same is done for the output sink. q
is a separate stage (Mp3 against 3.6 uA, 40 fF to vss), so that the buffer
sees a level referred to vss and only a latched node a. The up nodes' time
constant was cut from 300 to 130 ns, which takes about 3 % more off the EFT's
peak than off the spike's. The spike now sits 2 to 5 % above the EFT shape
(0.786 against 0.769 V for up1 at tt), and q stays below 0.55 V in every
search run that did not set, except within 3 mV of the threshold, where it
reached 0.81 V once (sf, up1, spike). The search reads the latch 80 to
170 ns after the stress, not q's peak.
