50 MHz ramp, schematic attempt 5
================================

Attempt 3 with the fourth stage at 0.7 times the current and its lead
capacitors at 32 um (2026-12-21). signoff sim gave 0.70 ns to 1.79 ns
(sf_cold_low) at the CI corners on the schematic that was then laid out.
The comparator guide (Speed) gives the stage-by-stage analysis.
