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

The driver now has two stages and a 1 um pull-up on the gate, so the gate node
is slow and the loop regulates the pin, with a 4 um pull-down for a fast
release. The +5 V pulse then gives 35 to 40 mA of clamp current and a peak pin
voltage of 2.8 to 3.3 V over the corners, with no crowbar after the 1 V spike
(schematic, run of 2026-12-24). A ripple of about 0.3 V is still seen at
ss_cold, so the loop's stability stays on the pending list.
