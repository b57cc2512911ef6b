Comparator chain, attempt 6
===========================

Attempt 5 with the 128 um by 1 um pair, the push-pull stage on 75 uA with
its pull-down mirror's p-channel device 6.4 um wide against 6 um, a
third-stage pair of 12 um, a second-stage pair of 25 um and the lead's
resistor at 21 um: the chain that stands (2026-12-21). On its design
netlist (``make design``) the step takes 1.47 ns to 2.18 ns, the kick
0.03 ns to 0.23 ns, the 14.318 MHz ramp 0.11 ns to 0.27 ns and the 50 MHz
ramp 0.87 ns (ff_hot_high) to 1.23 ns (ss_cold_low) at the eight CI
corners. The 50 MHz ramp is the best figure of this chain; the comparator
guide (Chain) gives where its time goes.
