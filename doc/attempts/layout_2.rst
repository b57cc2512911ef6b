Comparator layout, attempt 2
============================

Each net's spine was placed at its stubs, the loads and the push-pull
stage's p-channel devices were drawn above their stages with their
terminals going down into the stages' channel on metal 4, the later stages
were drawn with sources on both outer diffusions so that no dummy loads a
drain, and the push-pull devices were ordered so that CMP, nn, pa and pb run
a few micrometres (2026-12-21). Wiring fell to 10 fF to 17 fF on the stage
nets. The signoff run of the injector on the extracted comparator gave step
delays of 1.92 ns to 3.98 ns (sf_cold_low) and 14.318 MHz ramp delays of
0.60 ns to 2.21 ns (sf_cold_low) over the CI corners, with the kick at most
2.13 ns and the supply at most 765.6 uA (ff_hot_high).

With the replica load narrowed to 0.78 um, which brings the supply to
725.7 uA, and the first-stage loads narrowed to 4.48 um, which keeps the
offset's 3-sigma row with 0.3 mV to spare, the same layout gives 1.89 ns to
3.79 ns and 0.50 ns to 1.97 ns (signoff run of the injector,
2026-12-21). This is the layout that stands.
