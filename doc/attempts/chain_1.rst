Comparator chain, attempt 1
===========================

Poly resistor loads (res_high_po) on tails mirrored from IBIAS, in place of
the triode loads on tails from the replica, with the input pair of 64 um by
2 um, a second-stage pair of 16 um and the fourth stage's lead as it was
(an n-channel resistor of 1 um by 1 um, capacitors of 32 um by 1 um). Run
on 2026-12-21 with ``signoff sim`` of the delay and offset benches at the
eight CI corners, on a netlist written by hand from the schematic with its
area formulas, no dummies, and 30 fF on ``d1`` and ``d2`` and 4 fF on every
later chain net (a draft of the design netlist). The step delay took
1.40 ns to 2.04 ns, the 14.318 MHz ramp 0.31 ns (ff_hot_high) to 1.18 ns
(ss_cold_low), the kick 0.29 ns to 1.30 ns and the 50 MHz ramp 0.85 ns to
1.33 ns, with 517 uA to 591 uA of supply. Without the lead's capacitors
the 14.318 MHz ramp took 1.59 ns to 2.13 ns, so the n-channel resistor's
corner spread set most of the ramp's spread.
