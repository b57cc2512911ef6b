Comparator
==========

The comparator decides when the current in the sense switch that is on
reverses. It compares the on-side crystal node with the Kelvin VDD of that
side's sense switch, and drives ``CMP`` high when its ``+`` input is above its
``-`` input. This first schematic does not meet its rows yet. The figures
below say where it stands, and the rows that it misses are in
``signoff/pending``.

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
of the pair test cell) into p-channel current-source loads. Two p-channel
devices in triode, with their gates at VSS, join the drains and sense their
common mode, and a common-mode amplifier drives the load gates so that this
common mode follows a reference. The same triode devices set the stage's
differential gain, which keeps its swing small so that it recovers quickly
after the bridge flips. The reference is a third of the way from VDD to a
replica of the pair's source, made by three equal p-channel diodes in
series with their bodies tied to their sources. It puts the drains near
VDD - 0.26 V at tt and tracks the pair's gate-source voltage over corners.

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
     - pair nfet 64 / 2, 16; loads pfet 60 / 0.35, 12; sense pfet 12 / 0.5;
       amplifier nfet 20 / 0.5, 4 and pfet 15 / 0.35, 3
   * - second stage
     - pair nfet 16 / 0.35, 4; loads pfet 20 / 0.35, 4; sense pfet 6 / 0.5;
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

Figures
-------

The benches are ``benches/offset.sp`` and ``benches/delay.sp``. The offset
bench sweeps XA around its Kelvin VDD with OFS and SWAP low and reports the
trip point (``offset_mv``) and the least VDS minus VDSAT of the input pair,
its tail and its loads at that point (``headroom_mv``). The delay bench finds
the trip point, then applies a step from 100 mV below it to 10 mV past it in
each direction, and then ramps up and down through it at the loop's slopes
(0.081, 0.594 and 9.13 mV/ns, the hand analysis, Comparator in the loop).
Each delay is the worse of the two edges, from the input's crossing to CMP
at half the supply, with CMP loaded by 2 fF. ``tests/comparator.tcl`` runs
the delay bench on a stand-in with known unequal edge delays, in both orders,
and checks that the worse edge is reported.

These figures are from ``signoff sim signoff/injector.toml offset
--schematic`` and ``signoff sim signoff/injector.toml delay --schematic`` on
the schematic of this change (2026-12-20). Offsets are the plain runs, with
the mismatch sample spread below.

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
     - -1.74
     - 89.2
     - 1.95
     - 2.19
     - 1.92
     - 1.69
   * - ss_cold_low
     - -0.71
     - 153.2
     - 3.76
     - 7.86
     - 3.69
     - 2.28
   * - ss_hot_low
     - -2.40
     - 67.6
     - 2.65
     - 3.45
     - 2.76
     - 2.25
   * - ff_hot_high
     - 6.12
     - 25.9
     - 1.63
     - 1.49
     - 1.43
     - 1.34
   * - sf_cold_low
     - -0.54
     - 157.8
     - 3.85
     - 7.61
     - 3.57
     - 2.39
   * - fs_cold_low
     - -2.05
     - 107.8
     - 2.05
     - 2.68
     - 2.26
     - 1.83
   * - tt_cold_res_low
     - -1.33
     - 133.3
     - 2.25
     - 4.25
     - 2.79
     - 1.89
   * - tt_hot_res_high
     - -2.10
     - 46.5
     - 2.29
     - 2.46
     - 2.14
     - 1.91
   * - limit
     - offset_sigma 2, offset_3sigma 6
     - 50 or more
     - 2.5
     - 5
     - 1
     - 0.75

Over 30 mismatch samples at tt the offset spreads from -9.59 mV to 7.57 mV
with a sigma of 4.72 mV, against 2 mV for offset_sigma, and mean plus and
minus three sigma reach -14.5 mV and 13.8 mV against 6 mV. The supply
current, with the 10 uA at ``ibias``, is 556 uA at tt, 529 uA at ss, -40 C,
1.1 V and 657 uA at ff, 85 C, 1.3 V, inside the 742 uA that the energy
leaves (the hand analysis, Energy).

Rows that the schematic misses
------------------------------

Every delay row misses. The step delay misses 2.5 ns at ss_cold_low,
ss_hot_low and sf_cold_low, and the ramp delays miss at every corner, by
about a factor of two at tt. The offset spreads more than twice as far as
offset_sigma allows, and the systematic offset reaches 6.1 mV at
ff_hot_high. The headroom misses 50 mV at ff_hot_high (25.9 mV, in the
loads) and at tt_hot_res_high (46.5 mV).

The cause is the same for speed and offset. The loop's ramps need a delay
well under a nanosecond at a fraction of a millivolt of overdrive, and with
L of 0.35 um or more each stage of gain costs about its gain times 0.1 ns on
a slow ramp. This design keeps each stage's gain near 2 to stay fast, so the
first two stages together gain only about 3.3, and the offsets of the third
stage and its mirror are not divided down. A comparator that meets both
needs more gain in its first stage at the same bandwidth, which the pair's
drain capacitance (the pair is 64 um wide) does not allow with resistive
loads.

Attempts
--------

Each attempt was run on the same benches, in the draft that preceded the
schematic, on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt step delay
     - 50 MHz ramp at tt
     - What failed
   * - current-source loads only, two-pair common-mode feedback, one
       mirror stage, three inverters
     - 8.7 ns
     - 3.4 ns
     - the high-gain drains recover from a flip only at the small
       differential current, 10 ns for 0.35 V
   * - triode load between the drains, one mirror stage, three inverters
     - 1.8 ns
     - 1.5 ns
     - the cold corners collapsed (the common-mode amplifier's tail and the
       second stage's tail left saturation), 20 ns at ss_cold_low
   * - the present three stages, reference at half the replica's drop
     - 2.4 ns
     - 1.8 ns
     - the second and third tails left saturation at the cold corners
       (step delay 4.1 ns at ss_cold_low), so the reference was moved to a
       third of the drop

What is not built yet
---------------------

The loop cases with the transistor comparator are not run. A deck that puts
the kit's models into the behavioural loop fails in ngspice, because the
loop's ``.if`` blocks make ngspice evaluate every parameter of the kit, and
the kit's typical section leaves some metal-capacitor and redistribution
parameters undefined. Defining them in the loop's own deck did not help, so
``benches/model/loop_comparator.sp`` is not in this change. The planted
fault ``half_width_input_device`` is not planted either, because
offset_3sigma already fails on the clean schematic, and a fault that a
failing row catches says nothing. Both stay in ``signoff/pending``.

Cost
----

``make`` now runs the offset bench 31 times (about 8 s each) and the delay
bench at eight corners (about 100 s each, most of it the kick ramp), about
17 CPU minutes in all. ``tests/comparator.tcl`` adds about 10 s to
``make test``.
