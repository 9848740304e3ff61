..
   ---------------------------------------------------------------------------
   inverter_margin.rst  Input inverter tripping close to Mn1's set level
   ---------------------------------------------------------------------------

Input inverter tripping close to Mn1's set level
================================================

The input inverter must trip above the rc level at which the latch sets.
Otherwise rcb releases Mn2 while node a is still high, q floats, and Mp2's
off-state leakage can lift it to a false flag. The project row
inverter_margin asks for at least 0.1 V between the two levels.

With the first cut (inverter pfet 4/0.5, Mn1 one 4/0.5 device) the input_inv
block bench gave 0.174 V at tt and 0.359 V at ff_hot, but only 0.054 V at
ss_cold: the inverter tripped at 0.68 V and the latch set at 0.62 V (runs of
2026-12-24, extracted inverter, schematic latch). The set level is where Mn1
overcomes Mfb's regeneration current, and the inverter's threshold at 1.62 V
and 0 C sits close to its nfet's vth.

Runs at ss_cold on the extracted inverter (2026-12-24) showed how little the
inverter alone could give. A wider pfet raised the threshold by 13 mV for
each doubling (0.68, 0.69, 0.71 V for 4, 8 and 16 um). A longer nfet did not
raise it (0.68 V for L of 0.5, 1 and 2 um), because the nfet's vth falls as
L grows. The fix takes both sides: the inverter pfet is now 12/0.5 um, and
Mn1 is two 4/0.5 units, which lowers the set level by about 30 mV. The
margin is now 0.105 V at ss_cold, 0.240 V at tt and 0.459 V at ff_hot
(input_inv bench, extracted inverter and latch, 2026-12-24). The extra Mn1
unit lengthened the spike's latch time to 2.38 us at tt and 2.74 us at
ss_cold (spike bench, extracted core, same day).
