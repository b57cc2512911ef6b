50 MHz ramp, schematic attempt 2
================================

The tails were mirrored from IBIAS, the loads' gates were set by the replica
loop, and the loads were made 1.5 to 2.5 times wider (2026-12-21). The delay
bench gave 1.55 ns to 2.65 ns at the eight CI corners against 0.75 ns. The
regulated gates made the loads nonlinear and slow.
