..
   ---------------------------------------------------------------------------
   capture_time_reversal.rst  Capture bench stopped by the co-simulation
   ---------------------------------------------------------------------------

Capture bench stopped by the co-simulation
==========================================

With the converter's channels fitted, the capture bench printed the right
figures (count 3, level_up 2) but its log held "time reversal in Icarus
Shim VPI" at tt, sf and fs, which voids the run. The errors came 50 ns after
the second and third spikes, at a clock edge (11.05 and 21.05 us): ngspice
had stepped to just before the edge, rejected the step and gone back by
1 to 2 ns, while Icarus had already advanced (signoff sim of the capture
bench at the five corners, schematic converter, extracted core,
2026-12-24).

Icarus cannot go back in time, so the fix avoids the rejected step. The
bench now limits the step to 2 ns. A copy of the tt deck ran clean with 1 ns
and 2 ns limits and still failed with the clock's phase moved by 3 ns. With
2 ns the bench ran clean at all five corners (count 3, level_up 2,
level_dn 0, level_bubble 0, same day).
