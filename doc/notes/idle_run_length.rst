..
   ---------------------------------------------------------------------------
   idle_run_length.rst  Idle bench run ending inside its window
   ---------------------------------------------------------------------------

Idle bench run ending inside its window
=======================================

The idle bench ramps VDD in 20 us and reads the mean supply current from 10
to 20 us after the pin reaches 0.999 of {vdd}. The latch powers up set on
that ramp, and while it is set Mn2 works against Mp2 and draws about 40 uA.
The two 50 ohm sources then drop about 4 mV, so the pin reaches 0.999 of
{vdd} only when the flag clears.

At 1.62 V the flag cleared at 23.5 us, the window ended at 43.7 us, and the
43 us run gave no figure (crossing run at ss_cold, 2026-12-24, schematic).
The row idle_current is set at tt only, so no sign-off run had run the bench
at 1.62 V. The run now lasts 63 us, which leaves room for a clear up to the
20 us limit, and the project row idle_current_ss_cold runs the bench at
ss_cold. The figure there is 0.037 uA, and 0.055 uA at tt as before (idle
bench, 2026-12-24, schematic).
