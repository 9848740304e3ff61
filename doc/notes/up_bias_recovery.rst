..
   ---------------------------------------------------------------------------
   up_bias_recovery.rst  Up bias nodes after a supply reversal
   ---------------------------------------------------------------------------

Up bias nodes after a supply reversal
=====================================

1 Design
--------

The up nodes u0 to u2 rest on vref, the gate level of the detector replica,
through 0.65 Mohm each. vref is fed by four 1/2 units of MPB in series
(3.5 nA at tt) and holds 0.5 pF to vss. The feed now reaches vref through a
diode-connected nfet of 1/0.5 um, which carries the feed's current in weak
inversion and leaves vref where it was (0.320 V at tt, 0.369 V at ss_cold,
0.246 V at ff_hot, within 0.1 mV of the cell without it, in the runs of
section 4). The supply-good node sg is pulled to vdd by one 1/2 unit of MPB
and is unchanged.

2 Cause
-------

The -6 V pulse (1 ns rise, 50 ns decay, through the 50 ohm fixture) reverses
the supply to about -1.4 V for about 50 ns. With vref on the feed's drain,
that drain's junction to its n-well on vdd was forward-biased while vdd lay
more than a diode drop below vref, and it pulled vref down to -0.64 V
against vss at tt, where the replica's drain junction to the substrate held
it. The attenuators drag the up nodes a further 1.4 to 2.8 V down, and they
share charge with vref through their resistors, but that charge comes back
when the supply returns. The charge that the feed's junction removed does
not. vref was back at about 0.02 V at tt within 1 us of the pulse, and from
there only the 3.5 nA feed charged vref's 0.5 pF and the three up nodes, at
about 3 mV/us. Because the detectors trip at a fixed gate level, a low vref
raises every up threshold by the missing rest level over alpha, and the 1 V
spike 10 us after the pulse lost up1 (figures of section 4).

3 Repair
--------

The diode-connected nfet between the feed and vref turns off as soon as the
feed's junction pulls the feed below vref, so vref keeps its charge and only
the reversible charge sharing with the up nodes moves it. vref then comes
back with the up nodes within 0.39 to 0.55 us. The diode's source junction
and the replica's drain junction on vref face the substrate on vss, which
only forward-biases when vref falls 0.6 V below vss, and then adds charge
rather than removing it.

sg is dragged with vdd as before and returns through its own 1/2 unit of MPB
in 2.8 to 6.7 us. That delay is kept, because it blanks the detectors while
the up nodes settle after the supply returns. With vref no longer pulled
down, the up nodes settle from a higher level, and u0 overshoots its rest
level by 0.24 to 0.31 V about 0.17 us after the pulse, and by 0.43 V at
ss_cold, where the clamp holds the pins at about 0.65 V apart for about
0.1 us of the return. That equals the detectors' gap at ss_cold, so up = 0
after the -6 V pulse relies on the blanking there. sg is then still 0.52 to
0.73 V below vss, and by the time it reaches 0.6 V above vss (2.3 to 4.8 us)
every up node lies within 8 mV of its rest level.

4 Recovery figures
------------------

The figures below come from a scratch recovery deck: the -6 V pulse at 1 us,
the 1 V spike of the spike bench at 11 us, the -6 V pulse again at 21 us and
a dip of the spike's shape (source -1.44 V) at 31 us, on the fixture of the
stress benches. It was built from the expo_neg deck that signoff sim writes
at each corner, with the sources in series, run in ngspice under the
start-up file that signoff writes, and read with the functions of
havel.measure (schematic converter, extracted core, 2026-12-24). vref is
read against vss and sg against vdd. A node counts as back once it stays
within 10 mV of its level before the pulse.

The next table gives the up bias nodes after the first pulse and the code of
the spike 10 us later, before and after the repair.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 16 16

   * - Corner
     - vref lowest, before / after (V)
     - vref 9.9 us after the pulse, before / after (V)
     - vref back within, before / after (us)
     - sg back within (us)
     - spike's up code, before / after
   * - tt
     - -0.639 / -0.185
     - 0.051 / 0.322
     - over 10 / 0.45
     - 4.3
     - 1 / 2
   * - ss_cold
     - -0.676 / -0.071
     - -0.003 / 0.370
     - over 10 / 0.55
     - 6.7
     - 0 / 2
   * - ff_hot
     - -0.577 / -0.332
     - 0.138 / 0.248
     - over 10 / 0.39
     - 2.8
     - 1 / 2
   * - sf
     - -0.637 / -0.216
     - 0.038 / 0.288
     - over 10 / 0.45
     - 4.5
     - 1 / 2
   * - fs
     - -0.642 / -0.154
     - 0.063 / 0.355
     - over 10 / 0.44
     - 4.2
     - 1 / 2

After the repair the second pulse gives the same figures within 1 mV and
0.01 us, and the flag rises for both pulses and the spike at every corner.
The spike's pin overshoot and the up nodes' peaks match a spike alone within
1.3 mV at tt and ss_cold, so the spike is graded as it is without the pulse
before it. The dip reads dn = 2 and up = 0 at every corner and raises no
flag. sg's figures before the repair were the same within 0.03 us.

5 Thresholds and rows
---------------------

The diode carries no current at rest beyond the feed's own, so the static
current and the thresholds do not move. The idle bench reads 73.18 nA at tt
against 73.19 nA for the cell without the diode (signoff sim idle, and its
deck rerun with the former cell, schematic converter, extracted core,
2026-12-24). The next table gives the up thresholds that the levels bench
found after the repair, as the pin excursion for the spike shape and then
the EFT shape (signoff sim levels, schematic converter, extracted core,
2026-12-24). The levels bench was not rerun on the cell without the diode,
but each threshold lies within 2 mV of the figures in section 4 of the HAVEL
README.

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 14 14 14 14

   * - Bit
     - Window (V)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - up0
     - 0.45 to 0.65
     - 0.563, 0.538
     - 0.553, 0.524
     - 0.563, 0.536
     - 0.550, 0.522
     - 0.582, 0.552
   * - up1
     - 0.70 to 0.85
     - 0.789, 0.769
     - 0.779, 0.750
     - 0.780, 0.769
     - 0.764, 0.746
     - 0.813, 0.790
   * - up2
     - 1.00 to 1.25
     - 1.149, 1.128
     - 1.135, 1.097
     - 1.164, 1.136
     - 1.111, 1.090
     - 1.183, 1.158
