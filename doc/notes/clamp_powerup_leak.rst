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
nfet 2/0.5 um to keep the trip point at 0.76 V. The peak clamp current during
power-up is now below 0.01 uA at every corner (schematic, run of 2026-12-24).
