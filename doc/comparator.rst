Comparator
==========

The comparator decides when the current in the sense switch that is on
reverses. It compares the on-side crystal node with the Kelvin VDD of that
side's sense switch, and drives ``CMP`` high when its ``+`` input is above its
``-`` input. This first schematic does not hold the loop yet. It is too slow
on the loop's ramps by about a factor of two, and its offset spreads a
little more than the specification allows. The figures below say where it
stands, and every row and loop case that it misses is in ``signoff/pending``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - ``xa``, ``xb``
     - crystal nodes
   * - ``ka``, ``kb``
     - Kelvin VDD of the sense switch on the XA and the XB side
   * - ``ph``
     - 1 selects XA and KA, 0 selects XB and KB
   * - ``ofs``
     - both inputs to VDD
   * - ``swap``
     - exchanges the two inputs
   * - ``ibias``
     - bias current, 10 uA drawn from VDD into the pin
   * - ``cmp``
     - output, rail to rail
   * - ``vdd``, ``vss``
     - supply

Topology
--------

The input matrix has five p-channel pass switches on each input (W 40 um,
L 0.35 um). Four NAND gates decode PH, OFS and SWAP, so that exactly one
switch of each input is on and the path from a pin to an input gate is a
single device. During OFS both inputs are tied to VDD.

The first stage is an n-channel pair (W 64 um, L 2 um, 16 fingers, the size
of the pair test cell) into p-channel current-source loads (W 160 um, L 1 um).
Two small p-channel devices in triode, with their gates at VSS, join the
drains and sense their common mode, and a common-mode amplifier drives the
load gates so that this common mode follows a reference. The same triode
devices set the stage's differential gain. The reference is a third of the
way from VDD to a replica of the pair's source, made by three equal
p-channel diodes in series with their bodies tied to their sources. It puts
the drains near VDD - 0.26 V at tt and tracks the pair's gate-source voltage
over corners.

The second stage is a smaller copy of the first, with its own common-mode
loop on the same reference. The third stage is an n-channel pair with a
p-channel mirror that turns the signal single-ended. Its output is loaded by
a shorted copy of the next inverter, which holds it near that inverter's
switching point and sets the gain. Four inverters, each loaded by a shorted
copy of itself at 0.42 of its width, follow, and a last inverter drives
``CMP``. The bias mirror takes 10 uA at ``ibias`` and gives 200 uA to the
first stage, 100 uA to the second, 50 uA to the third, 25 uA to each
common-mode amplifier and 6.25 uA to the replica.

The schematic is written by ``cells/comparator/schematic.tcl`` from its
device table, with a net label on every terminal. Run it with ``tclsh``
after changing the table, and commit the schematic and symbol with it.
``tests/comparator.tcl`` checks that the committed views are its output.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Group
     - Devices (W / L in um, fingers)
   * - input matrix
     - 10 pfet 40 / 0.35, 4
   * - decoders and control inverters
     - 12 pfet 2 / 0.35, 12 nfet 3 / 0.35, 3 pfet 2 / 0.35, 3 nfet 1 / 0.35
   * - first stage
     - pair nfet 64 / 2, 16; loads pfet 160 / 1, 32; sense pfet 4 / 0.35;
       amplifier nfet 20 / 0.5, 4 and pfet 40 / 1, 8
   * - second stage
     - pair nfet 16 / 0.35, 4; loads pfet 20 / 0.35, 4; sense pfet 2 / 0.35;
       amplifier nfet 20 / 0.5, 4 and pfet 10 / 0.35
   * - third stage
     - pair nfet 8 / 0.35, 2; mirror pfet 4 / 0.35; load pfet 0.84 and
       nfet 0.42 / 0.35
   * - gain chain and output
     - 4 inverters pfet 2, nfet 1 / 0.35 with loads pfet 0.84, nfet 0.42;
       output pfet 4, nfet 2 / 0.35
   * - bias and reference
     - mirror nfet L 1 um (2, 40, 20, 10, 10, 10, 1.25 um wide); replica
       nfet 4 / 2; reference pfet 0.42 / 2 three times

Benches
-------

``benches/offset.sp`` sweeps XA around its Kelvin VDD with OFS and SWAP low,
first in 1 mV steps over 100 mV each way and then in 10 uV steps around the
crossing, and reports the trip point (``offset_mv``). At that point it reports
the least VDS minus VDSAT of the input pair, its tail and its loads
(``headroom_mv``). The figure reads the devices by their schematic names, so
the extracted comparator will need another way to find them.

``benches/delay.sp`` finds the trip point, then applies a step from 100 mV
below it to 10 mV past it in each direction (``delay_ns``), and then ramps up
and down through it at the loop's slopes of 0.081, 0.594 and 9.13 mV/ns (the
hand analysis, Comparator in the loop), between 10 mV on each side, or 3 mV
for the slow kick ramp. Each delay is the worse of the two
edges, from the input's crossing to CMP at half the supply, with CMP loaded by
2 fF. ``tests/comparator.tcl`` runs the delay bench on a stand-in with known
unequal edge delays, in both orders, and checks that the worse edge is
reported, and that a stand-in that never switches gives no figure.

Figures
-------

These figures are from ``signoff sim signoff/injector.toml offset
--schematic`` and ``signoff sim signoff/injector.toml delay --schematic`` on
the schematic of this change (2026-12-20). Offsets are the plain runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Headroom (mV)
     - Step delay (ns)
     - Kick ramp (ns)
     - 14.318 MHz ramp (ns)
     - 50 MHz ramp (ns)
   * - tt
     - -0.55
     - 79.5
     - 2.27
     - 2.53
     - 2.10
     - 1.80
   * - ss_cold_low
     - -0.41
     - 127.0
     - 4.70
     - 5.76
     - 3.45
     - 2.39
   * - ss_hot_low
     - -0.87
     - 63.0
     - 3.21
     - 4.04
     - 2.96
     - 2.36
   * - ff_hot_high
     - 1.77
     - 39.2
     - 1.86
     - 1.96
     - 1.59
     - 1.49
   * - sf_cold_low
     - -0.34
     - 159.5
     - 4.99
     - 5.38
     - 3.47
     - 2.57
   * - fs_cold_low
     - -0.65
     - 97.6
     - 2.33
     - 2.94
     - 2.37
     - 1.88
   * - tt_cold_res_low
     - -0.57
     - 111.4
     - 3.03
     - 3.28
     - 2.70
     - 1.97
   * - tt_hot_res_high
     - -0.73
     - 48.8
     - 2.69
     - 2.97
     - 2.36
     - 2.05
   * - limit
     - see below
     - 50 or more
     - 2.5
     - 5
     - 1
     - 0.75

Over 30 mismatch samples at tt the offset spreads from -4.20 mV to 3.93 mV
with a sigma of 2.23 mV, against 2 mV for offset_sigma, and mean plus and
minus three sigma reach -6.60 mV and 6.78 mV against 6 mV. The supply
current, with the 10 uA at ``ibias``, from an operating point with both
inputs at VDD run outside signoff on 2026-12-20, is 557 uA at tt, 533 uA at ss, -40 C,
1.1 V and 657 uA at ff, 85 C, 1.3 V, inside the 742 uA that the energy leaves
(the hand analysis, Energy).

In the loop
-----------

``benches/model/loop_comparator.sp`` closes the behavioural loop around the
comparator's netlist. The case deck includes it ahead of the kit's models
(``loop::write_comparator_deck`` in ``analysis/loop.tcl``). The control pins
follow the loop's drivers, both Kelvin inputs are the block's VDD, and an
added offset is a threshold shift of the ``+`` input device, so that it also
holds during OFS and follows SWAP. The loop runs at 1.1 V and Rm 125 ohm at
each device corner's process and temperature. The offsets are added to the
comparator's own (-0.55 mV at tt).

``tests/loop_comparator.tcl`` runs eight cases at tt (both crystals, both
ends of the tracked spread, 0.1 mV and 3 mV), and judges them against growth
of 40 % and period error of 0.5 %. ``make loop-comparator`` runs the design
run below, at three device corners and offsets of 0.1, 1 and 3 mV. Its
figures are from one run of ``make loop-comparator`` on 2026-12-20.

Each cell gives growth and period error. Four of the 36 cases keep growth of
40 % and period error of 0.5 %. The comparator's lag shows as period error
at both ends, worst at the slow end and at ss_cold_low, as the loop study
predicted for a delay past 1 ns. At ff_hot_high five cases stall: PH stops
toggling before the first microsecond ends, so the run gives no figures. The
cause is not found yet (the design review, finding 25).

The first run of ``make loop-comparator`` shifted the input device's
threshold by the offset in place of the kit's own corner shift, which is
about 19 mV at ss and ff, so its ss_cold_low and ff_hot_high cases ran with
an offset near 20 mV. The offset is now added to the kit's shift, and the
ss_cold_low and ff_hot_high rows below are from a second run on 2026-12-20.
The tt rows are from the first, where the kit's shift is zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crystal, end
     - 0.1 mV
     - 1 mV
     - 3 mV
   * - tt
     - 50 MHz, fast
     - 42.5 %, 0.740 %
     - 46.0 %, 0.655 %
     - 51.1 %, 0.490 %
   * - tt
     - 50 MHz, slow
     - 34.6 %, 1.245 %
     - 37.5 %, 0.990 %
     - 39.6 %, 1.025 %
   * - tt
     - 14.318 MHz, fast
     - 89.4 %, 0.514 %
     - 91.2 %, 0.461 %
     - 83.2 %, 63.576 %
   * - tt
     - 14.318 MHz, slow
     - 83.5 %, 0.552 %
     - 85.5 %, 0.614 %
     - 88.2 %, 0.577 %
   * - ss_cold_low
     - 50 MHz, fast
     - 32.1 %, 1.485 %
     - 37.3 %, 0.925 %
     - 43.9 %, 0.600 %
   * - ss_cold_low
     - 50 MHz, slow
     - 26.0 %, 2.455 %
     - 30.3 %, 1.370 %
     - 35.4 %, 0.860 %
   * - ss_cold_low
     - 14.318 MHz, fast
     - 85.4 %, 0.528 %
     - 89.0 %, 0.481 %
     - 86.9 %, 63.575 %
   * - ss_cold_low
     - 14.318 MHz, slow
     - 80.4 %, 0.711 %
     - 83.1 %, 0.615 %
     - 87.8 %, 0.614 %
   * - ff_hot_high
     - 50 MHz, fast
     - 44.4 %, 0.810 %
     - 49.5 %, 0.540 %
     - 54.7 %, 0.465 %
   * - ff_hot_high
     - 50 MHz, slow
     - stalled
     - 40.1 %, 0.980 %
     - 42.9 %, 0.885 %
   * - ff_hot_high
     - 14.318 MHz, fast
     - stalled
     - stalled
     - 89.0 %, 63.575 %
   * - ff_hot_high
     - 14.318 MHz, slow
     - stalled
     - stalled
     - 86.3 %, 0.558 %

Attempts
--------

Each attempt was run on the offset and delay benches on 2026-12-20, the
first three in a hand-written draft netlist, the rest in the schematic's
writer. The offset sigmas of the rest are from 30 mismatch samples outside
signoff, which read about 20 % lower than signoff's own.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset sigma
     - Step delay tt / ss_cold_low
     - 50 MHz ramp tt / ss_cold_low
     - What failed
   * - current-source loads only, two-pair common-mode feedback, one
       mirror stage, three inverters
     -
     - 8.7 ns / 11.5 ns
     - 3.4 ns / 5.8 ns
     - the high-gain drains recover from a flip only at the small
       differential current, 10 ns for 0.35 V
   * - triode load between the drains, one mirror stage, three inverters
     -
     - 1.9 ns / 20.8 ns
     - 1.5 ns / 6.2 ns
     - the common-mode amplifier's tail and the second stage's tail left
       saturation at the cold corners
   * - three stages, reference at half the replica's drop, four gain
       inverters
     - 4.72 mV (signoff)
     - 1.95 ns / 3.76 ns
     - 1.69 ns / 2.28 ns
     - the first two stages gained only 3.3 together, so the later stages'
       offsets were not divided down
   * - higher-resistance sense devices in both stages
     - 2.86 mV
     - 2.00 ns / 3.47 ns
     - 1.69 ns / 2.19 ns
     - the loads' mismatch remained
   * - the same with loads of 160 / 1 um (this schematic)
     - 1.78 mV (2.23 mV in signoff)
     - 2.29 ns / 4.67 ns
     - 1.78 ns / 2.43 ns
     - the large load gates slow the common-mode loop, and the cold step
       recovers slowly
   * - the same with sense devices of half the width
     - 1.33 mV
     - 2.97 ns / 4.89 ns
     - 1.92 ns / 2.71 ns
     - every corner misses the step delay
   * - the same with a p-channel clamp between the first stage's drains
     - 1.32 mV
     - 2.73 ns / 4.91 ns
     - 1.89 ns / 2.67 ns
     - at the cold corners the clamp's gate bias leaves it off
   * - the common-mode loop on the tail instead of the loads
     - 1.71 mV
     - 2.25 ns / 4.24 ns
     - 3.21 ns / 1.19 ns
     - the loop rings, and sf_cold_low gave no figures

A stage-by-stage look at the ramps, on the fourth attempt, shows where the
time goes (a transient on the 0.594 mV/ns ramp that times each stage's
crossing of its own value at the trip point, run outside signoff on
2026-12-20). On the 0.594 mV/ns ramp at tt the input matrix lags 0.10 ns, the first stage
0.47 ns, the second 0.20 ns, the third 0.23 ns, the four gain inverters
0.69 ns and the output inverter 0.20 ns. At ss_cold_low every stage is
slower, 3.1 ns in all. With L of 0.35 um or more each stage costs about its
gain times 0.1 ns on a slow ramp, and the first stage carries the drain
capacitance of a 64 um pair. A comparator that holds the loop needs a first
stage whose output node does not carry the pair's drain, such as a folded
cascode, so that it can gain 8 or more in 0.2 ns, and a gain chain with
fewer stages. A folded cascode with a mirror to a single-ended output was
sketched (offset sigma 2.20 mV, with the systematic offset under 1 mV at
every corner and 280 uA to 500 uA), but its folding node lagged 0.77 ns on
the 0.594 mV/ns ramp at tt and its step delay was 4.46 ns, so it is not in
this change. The design review holds the gap as finding 24.

What is not built yet
---------------------

The planted fault ``half_width_input_device`` is not planted yet, because
offset_3sigma already misses on the clean schematic, and a fault is caught
only by a row that holds without it. A trial run with the first stage's
``Mina`` at W 32 um moved the offset at tt to 69.7 mV, so the row will catch
it once the clean comparator meets it. It stays in ``signoff/pending``.

Cost
----

``make`` runs the offset bench 31 times (about 8 s each) and the delay bench
at eight corners (about 95 s each), about 17 CPU minutes in all. In
``make test``, ``tests/comparator.tcl`` takes about 10 s and
``tests/loop_comparator.tcl`` about 36 CPU minutes (four 50 MHz cases of
about six minutes and four 14.318 MHz cases of about three, in a local run
of ``make test`` on 2026-12-20). The loop cases at ss_cold_low are left to
``make loop-comparator`` to keep CI within an hour on two cores. A run of
``.ci/run`` held to two cores (``taskset -c 0,1``) on a fresh clone took
46 minutes on 2026-12-20.
