..
   ---------------------------------------------------------------------------
   up_threshold_tracking.rst  Rest level of the up nodes against the nfet's vth
   ---------------------------------------------------------------------------

Rest level of the up nodes against the nfet's vth
=================================================

An up node at rest on vss would need a gate swing above the nfet's vth
(about 0.6 V), and with an attenuation below 1 no up0 threshold near 0.55 V
of excursion could be reached. Its threshold would also carry the vth's
spread of about 6 % (nfet vth_sat L 0.5 in the gm/ID tables, 0.524 V at
ff_hot to 0.627 V at ss_cold). The up nodes therefore rest on vref, the gate
level of a detector replica in weak inversion.

A replica of the same length tracks sf and fs, which share a temperature,
but the gap from vref to the trip level is then n Ut ln of a current ratio
of about 10^4, which Ut moves by -8 % at ss_cold and +13 % at ff_hot (DC
sweeps of nfet_01v8 at each corner, L 0.5 at 0.25 nA/um and 0.75 uA/um,
scratch, 2026-12-24, drain at 0.9 V). The same sweeps gave a gap spread of 3.1 % for a 0.18 um detector at 10 uA/um over a
0.25 um replica at 0.3 nA/um, against 5.5 % for the best pair of lengths in
the gm/ID tables (0.5 over 1 um) and 6.8 % for the trip level taken from
vss (L 0.5, 1 uA/um). The shorter detector's vth moves more over process and
cancels the replica's Ut term. The channel bench (slow ramp of u, each
corner) gave a gap of 0.419 to 0.442 V with the drawn sizes.

The first replica drew 6.2 nA from two 1/2 units and put the three
detectors at 1.16 nA each, so the up block took 10.4 nA of the idle bench's
current at tt against its 8 nA share (67.3 against 56.9 nA without the
converter). Four units in series now give 3.5 nA into the same 16 um
replica, vref falls by 22 mV, and each detector draws 0.65 nA. The idle
bench reads 63.6 nA at tt, 6.7 nA above the detector alone (signoff sim
idle, 2026-12-24). The 22 mV went into the attenuation, which rose from
0.84 to 0.88 for up0.
