50 MHz ramp, schematic attempt 1
================================

The gain stages' tails were mirrored from IBIAS and the triode loads kept
(2026-12-21). The delay bench gave 0.98 ns to 3.34 ns (sf_cold_low) at the
eight CI corners against the row's 0.75 ns, because a stage's delay follows
its load resistance and capacitance, not its current, and fixed tails leave
the loads' resistance high at the cold corners.
