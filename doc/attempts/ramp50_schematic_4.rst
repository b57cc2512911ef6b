50 MHz ramp, schematic attempt 4
================================

Attempt 3 with a lead in the third stage as well (2026-12-21). signoff sim
gave 0.366 ns to 0.958 ns at the CI corners, but the offset sigma rose to
4.16 mV against the 2 mV row, because the degenerated third stage gave up
most of its gain.
