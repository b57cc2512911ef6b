50 MHz ramp, schematic attempt 3
================================

A push-pull back end on a tail from IBIAS, a second-stage pair of 16 um,
the first stage at 1.15 times the current and the lead at 30 um
(2026-12-21). signoff sim gave 0.659 ns to 1.855 ns (sf_cold_low) at the CI
corners, with 757.9 uA at fs, 85 C, 1.3 V on the full grid against the
742 uA supply row.
