..
   ---------------------------------------------------------------------------
   measure_coarse_step.rst  Flag edge placed ahead of the stress start
   ---------------------------------------------------------------------------

Flag edge ahead of the stress start
===================================

The first expo_pos run at tt printed asserted = 0 although the flag was high
for 1.7 us. The solver's 5 ns step straddled the stress start, and linear
interpolation placed the rise 1.6 ns before it, so the rise was not counted.

A rise now counts when its first high sample lies at or after the stress
start, and the latch time is taken from the later of the edge and the start.
tests/test_measure.py keeps this case.
