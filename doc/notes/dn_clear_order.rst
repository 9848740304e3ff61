..
   ---------------------------------------------------------------------------
   dn_clear_order.rst  dn code left the thermometer order as it cleared
   ---------------------------------------------------------------------------

dn code left the thermometer order as it cleared
================================================

The three dn channels share one latch cell, so their latch times differ by
little and in no fixed order. In a scratch copy of the expo_neg deck with the
code bits written (schematic converter, extracted core, 2026-12-24), dn1
cleared before dn2 and the code read 101 for 27 ns at tt, 59 ns at ff_hot and
28 ns at sf. The sine_neg deck gave 010 for 389 ns at ss_cold, where dn0 had
cleared before a dn1 that a later half-wave had set.

Each channel now carries Mpn, a copy of its Mp2 that drives q of the channel
below. A set channel holds the lower bit high, and the lower latch's node a
keeps charging meanwhile, so the lower bit clears with the higher one or
after it. The same decks then gave no bubble at any corner (expo_neg,
sine_pos, sine_neg), and the dn bits were low again 1.8 to 3.7 us after the
start of the -6 V pulse. The extra gate on node a raised the dn thresholds
by up to 12 mV, and the d1 and d2 dividers were retuned for it.

Since the repair of the dn channels each set channel holds every lower bit,
not only the next one, with one copy of Mp2 for each lower q
(doc/notes/dn_false_codes.rst, Repair).
