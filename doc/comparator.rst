Comparator
==========

The comparator decides when the current in the sense switch that is on
reverses. It compares the on-side crystal node with the Kelvin VDD of that
side's sense switch, and drives ``CMP`` high when its ``+`` input is above its
``-`` input. The schematic meets the offset rows, the headroom row, the
leak and supply rows and the kick's ramp. It misses the 10 mV step delay at
three cold or slow corners, the 14.318 MHz ramp at five corners and the
50 MHz ramp at every corner, and the loop keeps its margins in only some of
its cases. This is the second schematic's gain chain behind an input matrix
of T-switches, which keeps the leak that it draws from the selected crystal
node inside the 0.1 mV row. The figures below say where it stands, and every row and loop case that it
misses is in ``signoff/pending``.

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

The input matrix connects each input to XA, XB, KA, KB or VDD. Four NAND
gates decode PH, OFS and SWAP, so that exactly one path of each input is on,
and each select drives its switches through two inverters. A path to XA or
XB is a T-switch: a p-channel device on the input side (W 64 um, L 0.35 um),
one on the crystal side (W 80 um, L 0.45 um), and a p-channel pull-up
(W 40 um) that holds the node between them at VDD while the path is off. A
path to KA or KB is one p-channel device (W 80 um, L 0.35 um), and during
OFS both inputs are tied to VDD through one of 40 um each. The T-switches are
there because the crystal node that is not selected sits at VSS: a single
off switch from the selected input to it has the whole supply across it and
draws its leak out of the selected node through the sense switch (Input
matrix below).

The first stage is an n-channel pair (W 64 um, L 2 um, 16 fingers, the size
of the pair test cell) into two p-channel loads in triode (W 4.2 um,
L 0.35 um) with their gates at VSS. A load in triode with an overdrive of
about 0.7 V is a resistor whose mismatch is its threshold mismatch divided by
that overdrive, so it adds little offset, and the stage has no common-mode
loop to slow it. The drains sit where the tail current times the loads'
resistance puts them, and that is held by a replica: one load at a fifth of
the width carries a tenth of the first tail's current, and an amplifier
compares its drain with a reference and sets the gate of every tail, so that
each stage's drains sit at the reference. The reference is a third of the way
from VDD to a replica of the pair's source, made by three equal p-channel
diodes in series with their bodies tied to their sources, and puts the
drains near VDD - 0.21 V at tt. The tail currents therefore follow the
loads' resistance over the corners: 203 uA in the first stage at tt.

The second, third and fourth stages are smaller copies of the first, each
with loads in triode scaled to its current, so that every stage gains about
3 to 5. The fourth stage has a lead: its tail is split in two, one for each
side, and its sources are joined by an n-channel device in triode (W 1 um,
L 1 um, gate at VDD) with an n-channel capacitor of about 0.4 pF from each
source to VDD. Below the corner set by that resistor and capacitor the
stage is degenerated and gains less; above it the capacitors bypass the
resistor. On a ramp this acts as a zero that cancels part of the other
stages' lag, so the stage's output crosses earlier than it would without it.
It is not the loop study's designed-in lead (the hand analysis, Loop
architecture), which moved the threshold: this one has no effect at DC, and
so leaves the offset and the trip point where they are.

A fifth stage, an n-channel pair into a p-channel mirror, turns the signal
single-ended at a high-impedance node, and two inverters drive ``CMP``.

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
     - T-switches: pfet 64 / 0.35, 8 and pfet 80 / 0.45, 8 in series, pull-up
       pfet 40 / 0.35, 4, four times; Kelvin switches pfet 80 / 0.35, 8,
       four times; OFS switches pfet 40 / 0.35, 4, twice
   * - decoders and control inverters
     - 12 pfet 2 / 0.35, 12 nfet 3 / 0.35, 3 pfet 2 / 0.35, 3 nfet 1 / 0.35
   * - select buffers, four times
     - inverter pfet 4, nfet 2 / 0.35; driver pfet 16 / 0.35, 2 and nfet
       8 / 0.35; pull-up NAND pfet 4 twice, nfet 4 twice / 0.35
   * - bias, replica and reference
     - mirror nfet 2 / 1; amplifier nfet 8 / 1, 2 on an nfet 2 / 1 tail,
       pfet mirror 8 / 0.35, 2; replica load pfet 0.84 / 0.35 on an nfet
       4 / 1; reference source follower nfet 4 / 2 on an nfet 1.25 / 1, and
       pfet 0.42 / 2 three times
   * - first stage
     - tail nfet 40 / 1, 20; pair nfet 64 / 2, 16; loads pfet 4.2 / 0.35
   * - second stage
     - tail nfet 20 / 1, 10; pair nfet 32 / 0.35, 8; loads pfet 2.1 / 0.35
   * - third stage
     - tail nfet 10 / 1, 5; pair nfet 8 / 0.35, 2; loads pfet 1.05 / 0.35
   * - fourth stage and its lead
     - tails nfet 5 / 1 twice; pair nfet 4 / 0.35; loads pfet 1.05 / 0.35;
       resistor nfet 1 / 1; capacitors nfet 50 / 1, 5 twice
   * - fifth stage and output
     - tail nfet 7 / 1, 3; pair nfet 2 / 0.35; mirror pfet 2 / 0.35;
       inverters pfet 2, nfet 1 / 0.35 and pfet 4, nfet 2 / 0.35

Benches
-------

``benches/offset.sp`` sweeps XA around its Kelvin VDD with OFS and SWAP low,
first in 5 mV steps over 100 mV each way, then in 0.2 mV steps over 5 mV
each side of that crossing and in 5 uV steps over 0.25 mV each side of the
next, and reports the trip point (``offset_mv``). At that point it reports
the least VDS minus VDSAT of the input pair and its tail (``headroom_mv``),
the first-stage devices that must stay in saturation; the loads are in
triode by design, and the first schematic's figure, which also read its
current-source loads, is not comparable. The figure reads the devices by
their schematic names, so the extracted comparator will need another way to
find them.

The offset bench then feeds XA from its Kelvin VDD through 979 ohm, the
largest sense resistance of the loop (the 14.318 MHz start code of 833 ohm
at the slow end of the tracked spread, x1.175), holds XB at VSS, and runs an
operating point in each state of PH and SWAP. ``leak_mv`` is the largest
drop across that resistance. With PH low the comparator selects XB, so that
state puts the whole supply across the XA paths from the other side. A
project row holds ``leak_mv`` at 0.1 mV or less at every corner of both
configurations.

``benches/delay.sp`` first reports the supply current at an operating point
with both inputs at VDD (``supply_ua``, the 10 uA into IBIAS included), then
finds the trip point in the same way as the offset bench, in steps of 1 mV,
20 uV and 1 uV, applies a step from 100 mV below it to 10 mV past it in each
direction (``delay_ns``), and then ramps up and down through it at the
loop's slopes of 0.081, 0.594 and 9.13 mV/ns (the hand analysis, Comparator
in the loop), between 10 mV on each side, or 3 mV for the slow kick ramp.
Each delay is the worse of the two edges, from the input's crossing to CMP
at half the supply, with CMP loaded by 2 fF. A project row holds
``supply_ua`` at 742 uA or less at every corner of both configurations. With
both inputs at VDD the output can sit between the rails at a corner where
the comparator's own offset is near zero, and the figure then includes the
output inverters' through current (Figures).

``tests/comparator.tcl`` runs the delay bench on a stand-in with known
unequal edge delays, in both orders, and checks that the worse edge is
reported, that a stand-in that never switches gives no figure, and that a
planted supply draw of 123.4 uA and of 687.6 uA reads with the 10 uA of
IBIAS added. It runs the offset bench on a stand-in with a planted trip
point of each sign, which it must read within 5 uV, on one that never
switches, which must give no figure, and on three kit devices at one bias
whose drains are set so that the least margin sits at each of the three in
turn, which the headroom must pick. For the leak it plants a current drawn
from XA in each of the four states, the largest in each position in turn,
one drawn into XA, and one of 103 nA that reads just past the row, each to
be read within 0.5 uV. Its last case is the single-switch matrix (Input
matrix).

Both searches replaced single sweeps in 10 uV and 20 uV steps, which cost
more than half of the benches' run time in signoff's compatibility mode.
On this schematic the offsets agree with the old search within 2 uV
(5 mismatch samples), and the kick's delay moves by up to 0.1 ns at
ss_cold_low, because 20 uV steps put the trip point up to 10 uV off and
the kick's ramp passes 10 uV in 0.12 ns.

Figures
-------

These figures are from one run of ``signoff run signoff/injector.toml`` on
the schematic of this change (2026-12-20), which simulates the offset and
delay benches at every CI corner and the offset at 30 mismatch samples at tt.
Offsets are the plain runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Headroom (mV)
     - Step delay (ns)
     - Kick ramp (ns)
     - 14.318 MHz ramp (ns)
     - 50 MHz ramp (ns)
     - Supply (uA)
     - Leak (mV)
   * - tt
     - 0.18
     - 343.6
     - 1.93
     - 1.58
     - 0.70
     - 1.22
     - 456.1
     - 0.000
   * - ss_cold_low
     - 0.15
     - 301.1
     - 2.93
     - 3.03
     - 1.45
     - 2.07
     - 285.7
     - 0.000
   * - ss_hot_low
     - 0.26
     - 282.6
     - 2.69
     - 2.27
     - 1.00
     - 1.82
     - 315.1
     - 0.000
   * - ff_hot_high
     - -0.01
     - 260.8
     - 1.64
     - 0.90
     - 0.28
     - 0.91
     - 702.7
     - 0.008
   * - sf_cold_low
     - 0.22
     - 354.6
     - 3.31
     - 3.22
     - 1.80
     - 2.30
     - 259.0
     - 0.000
   * - fs_cold_low
     - 0.16
     - 240.8
     - 1.88
     - 2.18
     - 1.13
     - 1.31
     - 454.1
     - 0.000
   * - tt_cold_res_low
     - 0.15
     - 292.9
     - 2.19
     - 2.38
     - 1.16
     - 1.55
     - 367.3
     - 0.000
   * - tt_hot_res_high
     - 0.21
     - 273.5
     - 2.35
     - 1.76
     - 0.78
     - 1.52
     - 384.6
     - 0.000
   * - limit
     - see below
     - 50 or more
     - 2.5
     - 5
     - 1
     - 0.75
     - 742
     - 0.1

Over the 30 mismatch samples at tt the offset spreads from -2.36 mV to
2.89 mV with a sigma of 1.50 mV against 2 mV for offset_sigma, and mean plus
and minus three sigma reach -4.20 mV and 4.77 mV against 6 mV. The matrix
has no effect on the offset at DC; the samples differ from the second
schematic's (1.78 mV) because the netlist has more devices ahead of the pair,
so the same seed gives each device other values. Both offset rows, the
headroom, leak and supply rows and the kick's ramp are met at every corner.
The step delay misses 2.5 ns at ss_cold_low, ss_hot_low and sf_cold_low; the
14.318 MHz ramp meets 1 ns at tt, ff_hot_high and tt_hot_res_high only
(1.002 ns at ss_hot_low); the 50 MHz ramp misses 0.75 ns everywhere. Every
step and ramp delay is at or below the second schematic's at every corner.

The mismatch sigma depends on which random values the samples draw. Outside
signoff, 100 samples of the second schematic in a copy of signoff's offset
deck, with signoff's ngspice settings, gave a sigma of 1.54 mV, and their
first 30 gave 1.78 mV, the same as signoff's then (2026-12-20).

A run of ``signoff sim signoff/injector_full.toml offset delay --samples 0``
on the same schematic (2026-12-20) holds the two new rows over the full grid
of 28 points: ``leak_mv`` is at most 0.054 mV (fs, 85 C, 1.1 V) and
``supply_ua`` at most 702.7 uA (ff, 85 C, 1.3 V). The step delay misses
2.5 ns at ss and sf at 1.1 V, both temperatures (3.31 ns at sf, -40 C).
With both inputs at VDD the output sits between the rails at some corners,
where the inverters' through current adds to the figure; a sweep of XA
through the trip point at fs, 85 C, 1.3 V reaches 727.9 uA, the largest
over that sweep, against 696.1 uA with both inputs at VDD. The currents are
in signoff's ngspice mode, which the second schematic's figures in this
guide's history were not.

Input matrix
------------

With PH high the bridge holds XB at VSS, and the comparator's inputs sit
near VDD. A single off switch from an input to XB then has the whole supply
across it, and the ``+`` input's share of its leak flows out of XA through
the sense switch. In the single-switch matrix that this change replaced
(one 40 um device per path) ``leak_mv`` was 4.55 mV at ff, 85 C, 1.3 V and
8.45 mV at fs, 85 C, 1.3 V, past the 0.1 mV row by a factor of 45 and more,
and 3.98 mV at ff, 85 C, 1.1 V, where the loop runs its ff_hot_high cases.
That lag is what stalled five loop cases at ff_hot_high (the design review,
findings 25 and 28). The offset-sign phase cannot see it, because during
OFS the leak is fed through the OFS switch, and neither can an offset bench
that drives XA from a source.

As a hand figure, one off 40 um switch with 1.3 V across it and its gate at
its source leaks 5.58 uA at ff, 85 C (an operating point of the device
alone), which through 979 ohm is 5.46 mV. The offset bench reads 4.55 mV on
the same matrix, 17 % less: the drop itself puts the selected input below
the off switch's gate by 4.6 mV, which turns it off further at about
100 mV a decade, and the off Kelvin and OFS switches feed 0.28 uA of the
leak from their own nodes. ``leak_single_switch`` in ``tests/comparator.tcl``
runs both on a stand-in with that matrix and requires the bench to read
between 0.7 and 1.1 times the hand figure, and past the row.

In a T-switch the crystal-side device carries the leak, and the pull-up
feeds it from VDD. The input-side device then sees only the pull-up's drop,
so the current drawn from the selected node falls with the pull-up's
resistance. Four figures set the sizes, each at its own corner:

- ``leak_mv`` at fs, 85 C, 1.3 V, where a p-channel device of L 0.35 um
  leaks 0.30 uA per um of width with 1.3 V across it,
- ``supply_ua`` at the same corner, because the crystal-side device's leak
  flows from VDD into the grounded node (0.30, 0.12, 0.06 and 0.03 uA per
  um at L 0.35, 0.40, 0.45 and 0.50 um),
- the step delay at ss_cold_low and sf_cold_low, where the switches' series
  resistance and the channel capacitance that a T-switch adds slow the
  ``+`` input most,
- and the capacitance that the on path puts on the selected crystal node.

The last one only shows in the loop. The first T-switch that met the bench
rows (160 um at L 0.42 um and 180 um at L 0.5 um, a 60 um pull-up) put
2.49 pF on XA against 0.70 pF for the single switch, and the loop lost
growth in the start code's phase, where that capacitance adds to the sense
switch's RC at 979 ohm. At tt the 14.318 MHz slow end fell from 85.8 % to
76.2 % with 0.1 mV, and with 3 mV it relaxed at the blanking rate. The
single-switch matrix with 0.8 pF added on each crystal node lost in the same
way (82.7 % and 0.455 % with 0.1 mV). The chosen sizes (64 um at L 0.35 um,
80 um at L 0.45 um, a 40 um pull-up) put 1.29 pF there, and the narrower
fifth-stage pair and wider fifth-stage tail make up the bench delay that
their higher resistance costs.

.. list-table::
   :header-rows: 1

   * - Matrix
     - XA load (pF)
     - ``leak_mv`` at fs, 85 C, 1.3 V
     - Largest supply at fs, 85 C, 1.3 V (uA)
     - Step delay ss_cold_low / sf_cold_low (ns)
     - 14.318 MHz slow end, 0.1 mV, tt
   * - single switches (the second schematic)
     - 0.70
     - 8.45
     - 694.5
     - 2.93 / 3.42
     - 85.8 %, 0.388 %
   * - T-switches 160 / 0.42 and 180 / 0.5, pull-up 60
     - 2.49
     - 0.039
     - 730.8
     - 2.94 / 3.36
     - 76.2 %, 0.670 %
   * - T-switches 80 / 0.35 and 100 / 0.45, pull-up 40
     - 1.48
     - 0.077
     - 730.9
     - 2.92 / 3.34
     - 83.8 %, 0.389 %
   * - T-switches 64 / 0.35 and 80 / 0.45, pull-up 40 (this schematic)
     - 1.29
     - 0.050
     - 727.9
     - 2.93 / 3.31
     - 84.5 %, 0.406 %

The table's runs were made outside signoff with signoff's corner decks and
ngspice settings, on 2026-12-20. The XA load is the capacitance into XA at
10 MHz with PH high at tt, 1.1 V; the largest supply is the largest over a
sweep of XA through the trip point; the loop figures are single runs of the
case deck. The second and third rows also have the fifth-stage pair at 3 um;
the fifth-stage changes alone move the bench delays, not the other figures.
Earlier sizes with both devices at L 0.35 um and the pull-up driven ahead of
the switch gate (80 um each with a 160 um pull-up) drew 749 uA at fs, 85 C,
1.3 V and slowed the step at ss_cold_low by 0.14 ns.

Each select drives its T-switch's gates through two inverters, and the
pull-up's gate through a NAND of the select and the switch gate, so that
the pull-up turns on only after the path is off and turns off before the
path turns on. A pull-up that is on while its path still conducts would
draw current from VDD into the crystal node that the bridge is pulling to
VSS. The switch gates cross half the supply 0.78 ns to 0.99 ns after a PH
edge when a path turns on and 1.04 ns to 1.23 ns after it when one turns
off at tt, against 0.48 ns to 0.69 ns and 1.26 ns to 1.45 ns for the single
switches, and 0.90 ns to 1.20 ns and 1.33 ns to 1.55 ns at ss_cold_low,
inside the 2.5 ns blanking at 50 MHz.

During OFS both inputs sit 7.8 uV below VDD at fs, 85 C, 1.3 V (1.83 mV with
the single switches), so less than 0.1 uA is drawn through the OFS switches
in that state as well. The matrix's gates cost 2.87 pJ per PH period at ff,
85 C, 1.3 V with both crystal nodes held at VDD, against 0.72 pJ for the
single switches: 0.37 nJ more over the 170 periods of 3.4 us at 50 MHz. In
the loop at tt, 1.1 V the 50 MHz slow end with 0.1 mV drew 3.58 nJ against
3.36 nJ with the single switches, which scales to about 0.3 nJ more at
1.3 V. That comes out of the 1 nJ that the energy budget keeps in hand (the hand
analysis, Energy).

In the loop
-----------

``benches/model/loop_comparator.sp`` closes the behavioural loop around the
comparator's netlist. The case deck includes it ahead of the kit's models
(``loop::write_comparator_deck`` in ``analysis/loop.tcl``), and the deck's
folder gets the ngspice start-up settings that signoff uses, with the kit
read in HSPICE compatibility mode. The control pins follow the loop's
drivers, both Kelvin inputs are the block's VDD, and an added offset is a
threshold shift of the ``+`` input device on top of the kit's own, so that it
also holds during OFS and follows SWAP. The loop runs at 1.1 V and Rm
125 ohm at each device corner's process and temperature. The offsets are
added to the comparator's own (0.18 mV at tt).

``tests/loop_comparator.tcl`` runs eight cases at tt (both crystals, both
ends of the tracked spread, 0.1 mV and 3 mV), and judges them against growth
of 40 % and period error of 0.5 %. Five pass; the three misses are 50 MHz
cases, listed in ``signoff/pending``. ``make loop-comparator`` runs the
design run below, at four device corners and offsets of 0.1, 1 and 3 mV.
Its figures are from one run of ``make loop-comparator`` on 2026-12-20.

Each cell gives growth and period error. 31 of the 48 cases keep growth of
40 % and period error of 0.5 %; on the three corners that the second
schematic's design run had, 23 of 36 against 19. No case stalls: at
ff_hot_high the five cases that stalled with the single-switch matrix run
with 86.8 % to 93.1 % at 14.318 MHz and 41.2 % at the 50 MHz slow end. Every
14.318 MHz case keeps the margins, and the 50 MHz cases miss on period error
as the loop study predicted for a lag past 0.75 ns on that ramp, worst at
the slow end and at ss_cold_low.

The 50 MHz slow end with 3 mV got worse at tt (48.0 %, 0.585 % with the
single switches) and at tt_hot_res_high one period came 40 % short. With the
threshold 3 mV below VDD and little motional current after the code step,
decisions there come as soon as the sense switch's RC tail falls under
3 mV, about 6 ns after a flip instead of 10 ns. The larger load that the
T-switches put on the crystal node (Input matrix) slows the growth in the
start code's phase, which leaves less motional current at the step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crystal, end
     - 0.1 mV
     - 1 mV
     - 3 mV
   * - tt
     - 50 MHz, fast
     - 50.0 %, 0.545 %
     - 53.4 %, 0.485 %
     - 57.0 %, 0.455 %
   * - tt
     - 50 MHz, slow
     - 39.2 %, 0.980 %
     - 41.9 %, 0.885 %
     - 41.6 %, 1.770 %
   * - tt
     - 14.318 MHz, fast
     - 90.6 %, 0.286 %
     - 92.2 %, 0.278 %
     - 93.4 %, 0.250 %
   * - tt
     - 14.318 MHz, slow
     - 84.5 %, 0.389 %
     - 86.2 %, 0.355 %
     - 89.7 %, 0.343 %
   * - ss_cold_low
     - 50 MHz, fast
     - 37.2 %, 0.805 %
     - 42.8 %, 0.630 %
     - 47.5 %, 0.545 %
   * - ss_cold_low
     - 50 MHz, slow
     - 29.1 %, 1.225 %
     - 33.7 %, 1.010 %
     - 35.4 %, 1.260 %
   * - ss_cold_low
     - 14.318 MHz, fast
     - 88.1 %, 0.322 %
     - 91.0 %, 0.338 %
     - 92.0 %, 0.346 %
   * - ss_cold_low
     - 14.318 MHz, slow
     - 82.5 %, 0.449 %
     - 84.7 %, 0.491 %
     - 88.7 %, 0.446 %
   * - ff_hot_high
     - 50 MHz, fast
     - 55.1 %, 0.435 %
     - 58.1 %, 0.430 %
     - 61.2 %, 0.390 %
   * - ff_hot_high
     - 50 MHz, slow
     - 41.2 %, 1.200 %
     - 44.1 %, 1.010 %
     - 50.1 %, 0.610 %
   * - ff_hot_high
     - 14.318 MHz, fast
     - 91.5 %, 0.262 %
     - 93.1 %, 0.227 %
     - 93.5 %, 0.302 %
   * - ff_hot_high
     - 14.318 MHz, slow
     - 86.8 %, 0.363 %
     - 89.4 %, 0.322 %
     - 91.5 %, 0.292 %
   * - tt_hot_res_high
     - 50 MHz, fast
     - 50.9 %, 0.520 %
     - 53.9 %, 0.500 %
     - 57.3 %, 0.420 %
   * - tt_hot_res_high
     - 50 MHz, slow
     - 37.9 %, 1.315 %
     - 40.7 %, 1.140 %
     - 40.1 %, 39.675 %
   * - tt_hot_res_high
     - 14.318 MHz, fast
     - 91.0 %, 0.269 %
     - 92.4 %, 0.236 %
     - 93.5 %, 0.263 %
   * - tt_hot_res_high
     - 14.318 MHz, slow
     - 85.2 %, 0.348 %
     - 86.8 %, 0.332 %
     - 90.1 %, 0.331 %

The first schematic's loop figures were run without the compatibility mode
and are not repeated here; its table is in this guide's history.

Attempts
--------

The first eight attempts led to the first schematic, the rest to the second,
whose gain chain this schematic keeps with a narrower fifth-stage pair and a
wider fifth-stage tail (the input matrix's sizes are in Input matrix). Each
was run on the offset and delay benches on 2026-12-20, the first three
in a hand-written draft netlist, the rest in the schematic's writer, all
outside signoff in decks that take the kit's corner sections directly and,
unlike signoff, without ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``). In that mode the second schematic's step delay is 1.96 ns at
tt and 2.93 ns at ss_cold_low, and without it 2.05 ns and 3.56 ns, so the
attempts' cold figures read high against signoff's. The offset sigmas are from 30 mismatch samples of the kit's tt_mm section, or
100 where the cell says so, in the same default mode; for the second schematic
that mode gives 1.46 mV over 100 samples where signoff's settings give
1.54 mV.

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
   * - the same with loads of 160 / 1 um (the first schematic)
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
   * - loads in triode (L 0.5 um) with their gates at VSS, tails set by
       a replica amplifier, the first schematic's third stage and gain
       inverters
     - 1.41 mV
     - 2.49 ns / 5.14 ns
     - 1.95 ns / 2.76 ns
     - at full steer the loads left triode and the pair's drain fell into
       the pair's triode region; at sf_cold_low the first stage took 4 ns
       to recover
   * - the same with loads of L 0.35 um, input switches of 80 um, a second
       stage into a mirror and four shunted inverters
     - 1.69 mV
     - 2.11 ns / 3.15 ns
     - 1.68 ns / 2.60 ns
     - inverters held at their switching point are near weak inversion at
       1.1 V and -40 C; the kick's ramp took 6.80 ns at ss_cold_low
   * - four stages with loads in triode, a mirror stage and two inverters,
       input switches of 80 um
     - 1.34 mV
     - 2.43 ns / 3.98 ns
     - 2.00 ns / 3.05 ns
     - each stage adds 0.2 ns at tt and 0.4 ns at the cold corners; the
       step took 4.51 ns at sf_cold_low
   * - the same with fixed tails from IBIAS
     - 1.70 mV
     - 1.81 ns / 3.19 ns
     - 1.63 ns / 2.07 ns
     - the loads' drop follows their resistance: 0.14 V at tt, where the
       first stage gains only 2.1, and 0.25 V at sf_cold_low, where the
       step took 3.73 ns
   * - fixed tails, with the loads' gates set by a second replica loop
     - 1.99 mV
     - 2.55 ns / 2.98 ns
     - 1.85 ns / 1.99 ns
     - the delays barely move over the corners, but the loads' gates sit
       at 0.3 V at tt, and their lower overdrive raises their mismatch
   * - four stages with 40 um switches and loads 1.4 times wider
     - 1.44 mV (1.64 mV of 100)
     - 2.03 ns / 3.14 ns
     - 1.71 ns / 2.49 ns
     - signoff's 30 samples gave 2.09 mV; the step took 2.91 ns at
       sf_cold_low in signoff
   * - the same with loads 1.7 times wider
     - 1.51 mV
     - 1.84 ns / 2.74 ns
     - 1.57 ns / 2.20 ns
     - 789 uA at ff, 85 C, 1.3 V, past the 742 uA that the energy leaves
   * - the 1.4 times wider version with leads in the second and third
       stages
     - 2.22 mV of 100
     - 1.38 ns / 2.53 ns
     - 0.92 ns / 1.79 ns
     - the second stage's split tails and its lower gain at DC raised the
       offset
   * - the same with a second-stage pair of 32 um and split tails of
       L 2 um
     - 1.77 mV of 100
     - 1.66 ns / 7.76 ns
     - 1.08 ns / 2.39 ns
     - the long tails slowed the step at the cold corners to 7.76 ns and
       9.59 ns
   * - a lead in the third stage only, a second-stage pair of 32 um and an
       input pair of 96 um
     - 1.38 mV of 100
     - 2.15 ns / 3.88 ns
     - 1.40 ns / 2.49 ns
     - the larger input pair's capacitance cost what the lead gained at the
       cold corners (step 4.54 ns at sf_cold_low)
   * - a lead in the fourth stage with 0.6 pF, a second-stage pair of 32 um
     - 1.42 mV of 100
     - 2.05 ns / 3.56 ns
     - 1.31 ns / 2.54 ns
     - the 14.318 MHz ramp's delay was -0.41 ns at ff_hot_high
   * - leads in the second and fourth stages, an input pair of 128 um
     - 1.41 mV of 100
     - 1.91 ns / 3.85 ns
     - 1.11 ns / 2.44 ns
     - the larger input pair's capacitance cost what the second lead gained
   * - the second schematic with a second lead in the second stage, through two
       resistor halves from one tail, a third-stage pair of 16 um and
       0.17 pF in the fourth stage (run with signoff's ngspice settings)
     - 2.08 mV of 100
     - 1.43 ns / 2.34 ns
     - 0.96 ns / 1.74 ns
     - the degenerated second stage gains half as much at DC, so its
       loads' mismatch and the third stage's count twice as much
   * - a lead in the fourth stage with 0.43 pF (the second schematic)
     - 1.46 mV of 100; 1.78 mV of 30 in signoff
     - 2.05 ns / 3.56 ns; 1.96 ns / 2.93 ns in signoff
     - 1.33 ns / 2.54 ns; 1.27 ns / 2.22 ns in signoff
     - the step misses at three cold or slow corners, the 14.318 MHz ramp
       at five, the 50 MHz ramp at all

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

On the second series the time is spread over the chain. On the attempt
with four stages in triode and no lead, on the 0.594 mV/ns ramp at tt, the
input matrix and first stage lagged 0.64 ns, the second, third and fourth
stages 0.26, 0.26 and 0.25 ns each, the mirror node 0.47 ns and the
inverters 0.33 ns, 2.21 ns in all; at ss_cold_low 3.02 ns (the same kind of
transient, outside signoff, 2026-12-20). The lead in the fourth stage takes
about 1.3 ns off that at tt, which is why this gain chain holds the
14.318 MHz ramp at tt and not at the cold corners.

Planted fault
-------------

``tests/faults/half_width_input_device.patch`` halves the width of ``Mina``,
one device of the first stage's pair, in the schematic (64 um to 32 um), and
its [[fault]] entry in ``signoff/injector.toml`` expects ``spec:offset_3sigma``
to fail. The patch was written again against this schematic, whose sheet
has the device at another line. ``signoff run signoff/injector.toml`` on
2026-12-20 reported it caught, and the offset bench on the patched netlist
gives 70.3 mV at tt with signoff's ngspice settings. The comparator's layout
script will carry the same change when the layout is drawn.

Cost
----

In ``make``, the injector's signoff run (the offset bench 31 times and the
delay bench at eight corners, then the same again on a clean copy and the
offset samples on the planted fault) took 14.7 CPU minutes, 2 minutes 22 s
on eight cores, in a run of ``make signoff`` on 2026-12-20. In
``make test``, ``tests/comparator.tcl`` takes about one CPU minute and
``tests/loop_comparator.tcl`` about 18 CPU minutes (four 50 MHz cases of
186 s to 221 s and four 14.318 MHz cases of 69 s to 78 s in the two-core CI
run below). The loop cases at the other corners are left to
``make loop-comparator`` to keep CI within an hour on two cores; that design
run took 132 CPU minutes. The run of ``signoff sim`` on the full grid took
16.5 CPU minutes and is not part of CI.

``.ci/run`` on a fresh clone of this change, held to two cores
(``taskset -c 0,1``) with an empty HOME, took 1533 s (25.6 minutes, 47.5 CPU
minutes) on 2026-12-20, against 47 minutes for the second schematic's
change, whose loop cases took five to six minutes each at 50 MHz and two and
a half at 14.318 MHz in that run.
