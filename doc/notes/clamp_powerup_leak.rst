..
   ---------------------------------------------------------------------------
   clamp_powerup_leak.rst  Clamp conduction during a slow power-up
   ---------------------------------------------------------------------------

Clamp conduction during power-up
================================

With a 0.42/1 um pfet in the driver's first stage, the powerup bench gave
47 uA of clamp current at ff_hot (limit 10 uA), peaking when VDD passed 0.5 V.
The long pfet's threshold (0.84 V at ff_hot) left the first-stage output low
while the supply was below about 0.55 V, so the second stage pulled the clamp
gate up with VDD.

The first-stage pfet is now 0.42/0.15 um (threshold 0.56 V at ff_hot) and its
nfet 2/0.5 um to keep the trip point at 0.76 V. With the 1 pF capacitor from
vdd to the clamp gate that the driver gained later, the peak clamp current
during the 100 us ramp is 0.088 uA (ss_cold) to 0.63 uA (sf), against the
limit of 10 uA. The table gives each corner, from the powerup bench run
alone at each corner on 2026-12-24 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Corner
     - Peak clamp current, 100 us ramp (uA)
   * - tt
     - 0.112
   * - ss_cold
     - 0.088
   * - ff_hot
     - 0.232
   * - sf
     - 0.631
   * - fs
     - 0.093

On the extracted core (schematic clamp), the powerup bench of the CI run of
2026-12-24 (clean clone of commit 9e6b94b) gave 0.122 uA at tt, 0.098 uA at
ss_cold, 0.251 uA at ff_hot, 0.691 uA at sf and 0.101 uA at fs. The drawn
blocks' capacitance adds about a tenth to each figure.

The faster ramps that the bench also runs are not bound by the row, and the
clamp conducts on them as on any fast supply edge. At tt its peak channel
current was 10.3 mA on the 1 us ramp and 4.8 uA on the 10 us ramp (same
runs).
