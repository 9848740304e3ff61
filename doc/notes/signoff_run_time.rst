..
   ---------------------------------------------------------------------------
   signoff_run_time.rst  Sign-off run time with the converter drawn
   ---------------------------------------------------------------------------

Sign-off run time with the converter drawn
==========================================

CI must finish within 30 minutes on 8 cores. With the converter's eight
blocks drawn, the spec check of signoff/havel.toml took 1162 s on a clean
clone, against 705 s with the converter as schematic, and every bench ran
about 1.75 times as long. The faults check runs each planted fault on one
core, and its longest, the model bench at five corners for
ca_side_as_area, took 722 s alone, so the whole run was heading for about
40 minutes.

One spike deck at tt, taken from that run and run alone with variants of
its netlist, showed where the time went.

=====================================================  ==========
Netlist of the spike deck at tt                        Time (s)
=====================================================  ==========
as signed off (extracted core and converter)           15.1
havel_dn_bias as schematic                             9.7
the four attenuators as schematic                      12.8
the six code bits' load flops as capacitors            9.6
ngspice's KLU solver in place of SPARSE                15.4
=====================================================  ==========

The dn bias replica was drawn as 96 fingers of the detector's own 8 um,
which Magic extracts as 96 transistors, more than the rest of the
converter holds. It is now 24 fingers of 32 um at the detector's length
and in its orientation, with a substrate tap column on each side, and the
same 768 um in all. The fixture loaded each code bit with a dfrtp_1, six
flops of 28 transistors each that only present a D pin. Each code bit now
carries that pin's capacitance from the kit's Liberty (1.98 fF at tt) and
its 10 fF of wire, while the flag keeps its flop. The attenuators' MIM
units and resistor segments cost 2.3 s and stay, since their counts set the
ratios.

With the replica redrawn, the clean-clone run passed in 1698 s (spec 929 s,
faults 722 s, 2026-12-25, on commit 79373a5), a figure that may be high,
because the fault jobs of the run before it had not all been stopped and
shared the cores for part of it. With the loads changed as
well, the clean-clone run of de03f12 passed in 872 s (spec 486 s, faults
348 s), and the README's results name that run.
