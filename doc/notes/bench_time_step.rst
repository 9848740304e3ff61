..
   ---------------------------------------------------------------------------
   bench_time_step.rst  Stress edges passed over by the solver's time step
   ---------------------------------------------------------------------------

Stress edges passed over by the time step
=========================================

The first stress benches ran with a 5 ns maximum step and ngspice's default
truncation-error factor (trtol = 7). expo_pos printed a pin peak of 3.0 V at
tt, and of 2.8 to 3.3 V over the corners. The same deck at tt with a 20 ps
maximum step gave 4.35 V, above the project's 4 V row, and showed the clamp
loop ringing by about 0.35 V at a period near 3 ns. The 20 ps step was run at
tt only; runs with the step control below showed the ringing at every corner,
where the 5 ns steps had shown it only at ss_cold.

The cause is the step control. With trtol = 7 the solver took steps of
several nanoseconds across the 1 ns rise of the +5 V pulse, so the
overshoot before the clamp turns on fell between two time points.

The fixture now sets trtol = 1 and reltol = 1e-4 for every bench. At tt the
expo_pos figures then agree with the 20 ps run within 0.01 V (pin peak 4.34
against 4.35 V, latch time within 1 ns), and each stress bench still runs in
2 to 6 s. The pin peak and the ringing were then fixed in the circuit (see
clamp_driver_ringing.rst). Runs of 2026-12-24, schematic, expo_pos at tt with
the driver of the first cut.
