..
   ---------------------------------------------------------------------------
   reset_test_coverage.rst  What the capture reset test catches
   ---------------------------------------------------------------------------

What the capture reset test catches
===================================

The reset test of havel_capture drives flag and clear to X only while rst_n
is low, with the clock running. Reset is released with both inputs at 0 and,
after a second reset, at 1. Every output bit that is X or Z at the release
and at each falling clock edge of the ten cycles after it adds one to
logic.unknown_outputs, which the row logic_reset holds at 0. Two copies of
the block run side by side, and the second is released at 1 first.

Each change below was made to a scratch copy of rtl/havel_capture.sv and run
in Icarus 13.0 on 2026-12-24, once with the test as committed and once with
a scratch copy of the test that reads the outputs only while rst_n is low.
The table gives unknown_outputs for each run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change to the block
     - After release
     - While rst_n is low
   * - none
     - 0
     - 0
   * - flag_last left out of the reset branch
     - 0
     - 0
   * - flag_last in a clocked block of its own, without reset
     - 0
     - 0
   * - flag_sync left out of the reset branch
     - 6
     - 0
   * - flag_sync and flag_last left out of the reset branch
     - 6
     - 0
   * - flag_sync in a clocked block of its own, without reset
     - 0
     - 0
   * - sticky and count left out of the reset branch
     - 167
     - 26
   * - reset_sync without its reset
     - 145
     - 26

A missing reset on flag_last is not caught, and no test of the outputs can
catch it. The rise is flag_sync[1] and not flag_last, and flag_sync[1] is
held at 0 until the first clock edge after the internal reset is released.
At that edge flag_last loads the 0, so its unknown value never meets a 1 on
flag_sync[1]. The same holds in silicon, where flag_last can power up at
either level without a false rise.

A missing reset on flag_sync is a real fault, because in silicon flag_sync[1]
can power up at 1 and count a false rise after reset. In Icarus it appears
only when the first release has clear at 1, where sticky and count take the
unknown rise directly (sticky and count[0] for three cycles, six bits in
all). With clear at 0 the unknown rise meets ``else if (rise)``, which
Icarus takes as false, and the outputs stay known. Counted copy by copy in
the same run, every unknown bit came from the copy released at 1 first, and
none from the copy released at 0 first. A flag_sync clocked without any
reset is flushed with known flag levels during the two cycles of the reset
release, and is harmless.

Reading the outputs only while rst_n is low passes every change to the flag
path, because rst_n clears sticky and count at once through the
asynchronous clear of the release synchroniser.

The level register's path was checked the same way once the code inputs
were added, with the committed test only (scratch copies, Icarus 13.0,
2026-12-24). With code_meta, code_sync and code_last left out of their reset
branch the test counted 60 unknown output bits, and with the level register
left out of its reset branch it counted 90. The copy reading while rst_n is
low was not run for these two changes.

With the event merge (the window counter and the record of inputs that have
risen in it) the changes were run again on scratch copies with the committed
test (Icarus 13.0, 2026-12-24). The table gives unknown_outputs for each.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Change to the block
     - After release
   * - none
     - 0
   * - flag_last left out of the reset branch
     - 0
   * - flag_sync left out of the reset branch
     - 4
   * - flag_sync and flag_last left out of the reset branch
     - 4
   * - sticky and count left out of the reset branch
     - 167
   * - reset_sync without its reset
     - 261
   * - code_meta, code_sync and code_last left out of their reset branch
     - 64
   * - level register left out of its reset branch
     - 90
   * - window and risen left out of their reset branch
     - 4
   * - window left out of the reset branch
     - 4
   * - risen left out of the reset branch
     - 0

Every change that was caught before is still caught. A missing reset on
risen is not caught, for the reason that holds for flag_last. risen is read
only while the window is open, the window is reset, and the first event loads
risen whole, so its unknown value never reaches an output. In silicon it can
power up at either level without effect.
