..
   ---------------------------------------------------------------------------
   cosim_path_case.rst  Burst run hung in a folder with capitals
   ---------------------------------------------------------------------------

Burst run hung in a folder with capitals
========================================

On a clean clone in a folder made by mktemp (/tmp/tmp.xEPUTK9RT0), the
model bench's burst run printed "/tmp/tmp.xeputk9rt0/.../havel_capture.vvp:
Unable to open input file" at every corner. ngspice lower-cases the d_cosim
model's sim_args, so the absolute path to the capture block named no file.
Icarus then ran no logic, burst_count read 0 at four corners, and at ss_cold
the run hung until signoff's 30-minute time-out, so model_burst failed and the
planted fault ca_side_as_area could catch nothing (`bash .ci/run`,
2026-12-24). Earlier clones had lower-case paths and passed.

The model bench now links the vvp into its run folder as capture.vvp and
names it by that relative path, as signoff does for the capture bench. In a
clone under /tmp/CapsTest, `signoff sim signoff/havel.toml model --corner
ss_cold --samples 0` then gave burst_count 75 in 137 s (model only,
2026-12-24). tests/test_model.py checks that the deck's path is lower case.
