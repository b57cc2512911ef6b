Comparator layout, attempt 3
============================

Each stage's loads were drawn in a well of their own beside the stage's
n-channel devices, in one band, so that every stage net stays in one channel
on metal 2 and metal 3 with no metal 4 drop (2026-12-21). The band grew to
hold eleven rings, the tracks grew longer, and the wiring rose to 18.5 fF on
e1 and 18.4 fF on h1. signoff sim of the delay bench on the extracted
comparator gave a step delay of 3.74 ns and a 14.318 MHz ramp delay of
2.09 ns at sf_cold_low, against 3.51 ns and 1.90 ns for attempt 2 at the
same sizes, so the layout went back to attempt 2.
