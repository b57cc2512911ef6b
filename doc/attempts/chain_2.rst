Comparator chain, attempt 2
===========================

Attempt 1 with the fourth stage's lead resistor drawn in res_high_po
(0.35 um by 20 um) and its capacitors at 24 um by 1 um, then a first-stage
drop 1.4 times larger and a second-stage pair of 24 um (2026-12-21, on the
draft design netlist of attempt 1, ``signoff sim`` at the eight CI
corners). With the poly lead the kick took 0.02 ns to 0.81 ns and the
14.318 MHz ramp 0.03 ns to 0.79 ns, about 0.8 ns across the corners against
0.9 ns before, and the offset sigma over 30 samples was 2.47 mV at tt and
2.14 mV at sf_cold_low. The larger drop and pair brought the sigma at tt to
1.64 mV but the step to 2.41 ns at ss_hot_low. The fourth
stage's advance still fell from 1.34 ns at tt to 0.96 ns at ss_hot_low
(group delays of an AC run), because its split tails sat at 0.14 V to
0.22 V at the cold and slow corners, in triode.
