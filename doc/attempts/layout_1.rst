Comparator layout, attempt 1
============================

Every net that left its band ran on its channel's track to a metal 4 spine
to the right of the block, and the loads sat in a band of their own
(2026-12-21). Magic's capacitance extraction put 70.7 fF of wiring on h1 and
100.9 fF on d1. One run of the delay bench at tt (signoff sim, extracted)
gave a step delay of 7.59 ns, 8.59 ns on the kick, 6.76 ns on the 14.318 MHz
ramp and 6.12 ns on the 50 MHz ramp, against 1.64 ns, 0.32 ns, 0.33 ns and
0.98 ns on the schematic. The back end alone took 5.29 ns on the kick.
