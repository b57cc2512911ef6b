Comparator chain, attempt 5
===========================

The input pair at the same area with a shorter gate: 96 um by 1.33 um,
128 um by 1 um and 160 um by 0.8 um against 64 um by 2 um (2026-12-21,
draft design netlist, ``signoff sim`` at the eight CI corners, and the
offset's sensitivity at ff, 85 C, 1.1 V). The pair's own mismatch stays,
but it runs nearer weak inversion and gains more, so the later stages'
offsets are divided more: the sensitivity gave 1.44 mV, 1.27 mV and
1.19 mV against 1.91 mV, and the step at ss_hot_low rose by 0.18 ns,
0.29 ns and 0.35 ns with the pair's wider drains. With the 128 um pair the
first stage's drop could come down by a sixth, which gave a step of
2.06 ns or less and 1.41 mV.
