Comparator chain, attempt 3
===========================

Attempt 2 with a fourth-stage pair of 8 um and a third-stage drop of about
0.2 V, which raised the fourth stage's tails out of triode (2026-12-21,
draft design netlist, ``signoff sim``). The 14.318 MHz ramp took 0.09 ns
to 0.38 ns and the kick 0.07 ns to 0.37 ns at the eight CI corners, with the
step at 2.16 ns or less and 730 uA at most over the full grid. On the full
grid's 20 points the schematic's offset sigma over 30 samples reached
2.37 mV and mean minus three sigma -9.2 mV (ff, 85 C, 1.1 V). An operating
point at the trip point there showed the push-pull stage needing 17.7 mV
at its input, from the drain voltages of its mirrors at half the supply;
the chain ahead of it gains only about 13 at DC there.
