..
   ---------------------------------------------------------------------------
   timer_time_constant.rst  Timer time constant above its budget at ss_cold
   ---------------------------------------------------------------------------

Timer time constant above its budget at ss_cold
===============================================

R_T was sized for R_T C_T = 1 us at tt from the sheet resistance and C_T's
area alone. The timer block bench measures rc's decay after a supply step,
with the loads that rc carries in the detector, and gave 1.22 us at tt,
0.98 us at ff_hot and 1.48 us at ss_cold on the extracted timer (runs of
2026-12-24), against the project's row of 0.7 to 1.4 us. With the timer's
schematic the same bench gave 1.13, 0.91 and 1.38 us.

The cause is the capacitance that the sizing left out: C_T's fringe, the gate
and wiring loads on rc, and in the extraction the contact heads and the
wiring of the resistor segments. R_T is now 450 um instead of 540 um, drawn
as 18 segments of 25 um, which gives 1.04 us at tt, 0.84 us at ff_hot and
1.26 us at ss_cold (timer bench, extracted, 2026-12-24).
