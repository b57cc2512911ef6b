Comparator chain, attempt 4
===========================

Variants of attempt 3 on the draft design netlist (2026-12-21, ``signoff
sim`` at the eight CI corners and the supply over the full grid, and the
offset's sensitivity to each device's one-sigma mismatch at ff, 85 C,
1.1 V, from operating points). Tails at a quarter of the current density
(a bias diode of 8 um by 1 um, or 4 um by 0.5 um) took 0.03 ns to 0.08 ns
off the step at ss_hot_low. A fifth gain stage ahead of the push-pull stage
cut the offset at ff, 85 C, 1.1 V from 1.94 mV to 1.67 mV but put the step
at 2.38 ns to 2.60 ns at ss_hot_low. Wider push-pull mirrors took the
systematic offset there from -1.0 mV to -0.2 mV but drew 752 uA at fs,
85 C, 1.3 V. Second- and third-stage pairs of L 0.7 um lowered those stages'
gain and raised the offset.
