..
   ---------------------------------------------------------------------------
   clamp_driver_ringing.rst  Clamp loop crowbar and ringing in the fixture
   ---------------------------------------------------------------------------

Clamp driver crowbar and ringing
================================

The first driver had four tapered inverters ending in a 60/16 um stage. After
a 1 V spike at tt the clamp turned on only as the spike ended and held the pin
near 0.7 V for about 40 ns, because the driver had no headroom left to pull the
gate down. During the +5 V pulse the gate toggled 16 times and the pin swung
between 2 and 4.6 V.

The cause is the loop formed by the pin, C_T, the driver and the 1000 um array
in the 50 ohm fixture. With four stages of gain and a strong pull-up the loop
is a relaxation oscillator.

The driver then got two stages and a 1 um pull-up on the gate, so the gate
node is slow and the loop regulates the pin, with a 4 um pull-down for a fast
release. With the benches' time step resolved (bench_time_step.rst) this
driver still let the pin reach 4.2 to 4.4 V in the first nanosecond of the
+5 V pulse at every corner, before the slow gate came up, and the loop rang
by 0.3 to 0.4 V with a period near 3 ns (expo_pos, schematic, runs of
2026-12-24 with trtol = 1 and reltol = 1e-4).

The driver now also has a coupling capacitor of about 1 pF (22 by 22 um of
MIM) from vdd to the gate. A fast pin edge lifts the gate by about 0.4 of the
edge, so the array conducts within the rise, and as a derivative path the
capacitor damps the loop. Over the corners the pin then peaks at 3.1 to
3.5 V and stays within 25 to 43 mV peak to peak from 20 to 50 ns into the
pulse, with 37 to 40 mA of clamp current; a 150 mV step with 5 ns edges
leaves the clamp below 14 nA of channel current (schematic, signoff run of
2026-12-24). The project rows pin_peak_expo_pos and clamp_settles_expo_pos
hold both figures at every corner.
