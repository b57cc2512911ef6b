Comparator
==========

The comparator decides when the current in the sense switch that is on
reverses. It compares the on-side crystal node with the Kelvin VDD of that
side's sense switch, and drives ``CMP`` high when its ``+`` input is above its
``-`` input. This second schematic meets the offset rows, the headroom row
and the kick's ramp on its schematic. It misses the 10 mV step delay at three
cold or slow corners, the 14.318 MHz ramp at five corners and the 50 MHz ramp
at every corner, and the loop keeps its margins in only some of its cases.
The figures below say where it stands, and every row and loop case that it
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

The input matrix has five p-channel pass switches on each input (W 40 um,
L 0.35 um). Four NAND gates decode PH, OFS and SWAP, so that exactly one
switch of each input is on and the path from a pin to an input gate is a
single device. During OFS both inputs are tied to VDD.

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
     - 10 pfet 40 / 0.35, 4
   * - decoders and control inverters
     - 12 pfet 2 / 0.35, 12 nfet 3 / 0.35, 3 pfet 2 / 0.35, 3 nfet 1 / 0.35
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
     - tail nfet 6 / 1, 3; pair nfet 4 / 0.35; mirror pfet 2 / 0.35;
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

``benches/delay.sp`` finds the trip point in the same way, in steps of 1 mV,
20 uV and 1 uV, then applies a step from 100 mV
below it to 10 mV past it in each direction (``delay_ns``), and then ramps up
and down through it at the loop's slopes of 0.081, 0.594 and 9.13 mV/ns (the
hand analysis, Comparator in the loop), between 10 mV on each side, or 3 mV
for the slow kick ramp. Each delay is the worse of the two
edges, from the input's crossing to CMP at half the supply, with CMP loaded by
2 fF. ``tests/comparator.tcl`` runs the delay bench on a stand-in with known
unequal edge delays, in both orders, and checks that the worse edge is
reported, and that a stand-in that never switches gives no figure. It runs
the offset bench on a stand-in with a planted trip point of each sign, which
it must read within 5 uV, on one that never switches, which must give no
figure, and on three kit devices at one bias whose drains are set so that
the least margin sits at each of the three in turn, which the headroom must
pick.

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
   * - tt
     - 0.11
     - 343.6
     - 1.96
     - 1.69
     - 0.78
     - 1.27
   * - ss_cold_low
     - 0.12
     - 301.1
     - 2.93
     - 3.19
     - 1.61
     - 2.22
   * - ss_hot_low
     - 0.18
     - 282.6
     - 2.73
     - 2.44
     - 1.12
     - 1.90
   * - ff_hot_high
     - -0.08
     - 261.5
     - 1.64
     - 1.00
     - 0.35
     - 0.94
   * - sf_cold_low
     - 0.19
     - 356.2
     - 3.42
     - 3.48
     - 2.02
     - 2.46
   * - fs_cold_low
     - 0.12
     - 240.8
     - 1.90
     - 2.22
     - 1.18
     - 1.36
   * - tt_cold_res_low
     - 0.12
     - 292.9
     - 2.26
     - 2.48
     - 1.26
     - 1.65
   * - tt_hot_res_high
     - 0.13
     - 273.3
     - 2.35
     - 1.87
     - 0.86
     - 1.57
   * - limit
     - see below
     - 50 or more
     - 2.5
     - 5
     - 1
     - 0.75

Over the 30 mismatch samples at tt the offset spreads from -3.46 mV to
4.40 mV with a sigma of 1.78 mV against 2 mV for offset_sigma, and mean plus
and minus three sigma reach -5.02 mV and 5.68 mV against 6 mV. Both offset
rows, the headroom row and the kick's ramp are met at every corner. The step
delay misses 2.5 ns at ss_cold_low, ss_hot_low and sf_cold_low; the
14.318 MHz ramp meets 1 ns at tt, ff_hot_high and tt_hot_res_high only; the
50 MHz ramp misses 0.75 ns everywhere.

The mismatch sigma depends on which random values the samples draw. Outside
signoff, 100 samples of the same netlist in a copy of signoff's offset deck,
with signoff's ngspice settings, gave a sigma of 1.54 mV, and their first 30
gave 1.78 mV, the same as signoff's (2026-12-20). So the row's 30 samples
read above the larger run, and the row holds with about 10 % to spare.

The supply current, with the 10 uA at ``ibias``, from an operating point with
both inputs at VDD run outside signoff on 2026-12-20, is 479 uA at tt,
308 uA at ss, -40 C, 1.1 V and 721 uA at ff, 85 C, 1.3 V, inside the 742 uA
that the energy leaves (the hand analysis, Energy). It follows the loads'
resistance, as the tails do.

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
added to the comparator's own (0.11 mV at tt).

``tests/loop_comparator.tcl`` runs eight cases at tt (both crystals, both
ends of the tracked spread, 0.1 mV and 3 mV), and judges them against growth
of 40 % and period error of 0.5 %. Five pass; the three misses are 50 MHz
cases, listed in ``signoff/pending``. ``make loop-comparator`` runs the
design run below, at three device corners and offsets of 0.1, 1 and 3 mV.
Its figures are from one run of ``make loop-comparator`` on 2026-12-20.

Each cell gives growth and period error. 19 of the 36 cases keep growth of
40 % and period error of 0.5 %, against 4 with the first schematic. Every
14.318 MHz case at tt and ss_cold_low keeps them, and so do the 50 MHz fast
end at tt with 1 mV and 3 mV and at ff_hot_high. The 50 MHz cases miss on
period error as the loop study predicted for a lag past 0.75 ns on that
ramp, worst at the slow end and at ss_cold_low. At ff_hot_high the same five
cases stall as with the first schematic: PH stops toggling before the first
microsecond ends, so the run gives no figures (the design review,
finding 25).

.. list-table::
   :header-rows: 1

   * - Corner
     - Crystal, end
     - 0.1 mV
     - 1 mV
     - 3 mV
   * - tt
     - 50 MHz, fast
     - 49.8 %, 0.545 %
     - 54.2 %, 0.480 %
     - 57.7 %, 0.405 %
   * - tt
     - 50 MHz, slow
     - 38.9 %, 0.935 %
     - 43.0 %, 0.830 %
     - 48.0 %, 0.585 %
   * - tt
     - 14.318 MHz, fast
     - 90.9 %, 0.309 %
     - 92.7 %, 0.276 %
     - 94.6 %, 0.300 %
   * - tt
     - 14.318 MHz, slow
     - 85.8 %, 0.388 %
     - 87.7 %, 0.309 %
     - 90.8 %, 0.305 %
   * - ss_cold_low
     - 50 MHz, fast
     - 35.1 %, 0.865 %
     - 42.8 %, 0.615 %
     - 47.6 %, 0.535 %
   * - ss_cold_low
     - 50 MHz, slow
     - 27.3 %, 1.290 %
     - 34.1 %, 0.975 %
     - 35.7 %, 1.285 %
   * - ss_cold_low
     - 14.318 MHz, fast
     - 88.3 %, 0.339 %
     - 91.4 %, 0.310 %
     - 93.2 %, 0.302 %
   * - ss_cold_low
     - 14.318 MHz, slow
     - 83.6 %, 0.444 %
     - 85.9 %, 0.472 %
     - 89.6 %, 0.428 %
   * - ff_hot_high
     - 50 MHz, fast
     - 57.0 %, 0.435 %
     - 58.8 %, 0.435 %
     - 61.8 %, 0.350 %
   * - ff_hot_high
     - 50 MHz, slow
     - stalled
     - 48.2 %, 0.630 %
     - 52.6 %, 0.525 %
   * - ff_hot_high
     - 14.318 MHz, fast
     - stalled
     - stalled
     - 93.1 %, 0.246 %
   * - ff_hot_high
     - 14.318 MHz, slow
     - stalled
     - stalled
     - 87.8 %, 0.328 %

The first schematic's loop figures were run without the compatibility mode
and are not repeated here; its table is in this guide's history.

Attempts
--------

The first eight attempts led to the first schematic, the rest to this one.
Each was run on the offset and delay benches on 2026-12-20, the first three
in a hand-written draft netlist, the rest in the schematic's writer, all
outside signoff in decks that take the kit's corner sections directly and,
unlike signoff, without ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``). In that mode this schematic's step delay is 1.96 ns at
tt and 2.93 ns at ss_cold_low, and without it 2.05 ns and 3.56 ns, so the
attempts' cold figures read high against signoff's. The offset sigmas are from 30 mismatch samples of the kit's tt_mm section, or
100 where the cell says so, in the same default mode; for this schematic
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
   * - this schematic with a second lead in the second stage, through two
       resistor halves from one tail, a third-stage pair of 16 um and
       0.17 pF in the fourth stage (run with signoff's ngspice settings)
     - 2.08 mV of 100
     - 1.43 ns / 2.34 ns
     - 0.96 ns / 1.74 ns
     - the degenerated second stage gains half as much at DC, so its
       loads' mismatch and the third stage's count twice as much
   * - a lead in the fourth stage with 0.43 pF (this schematic)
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
about 1.3 ns off that at tt, which is why this schematic holds the
14.318 MHz ramp at tt and not at the cold corners.

Planted fault
-------------

``tests/faults/half_width_input_device.patch`` halves the width of ``Mina``,
one device of the first stage's pair, in the schematic (64 um to 32 um), and
its [[fault]] entry in ``signoff/injector.toml`` expects ``spec:offset_3sigma``
to fail. A run of ``signoff run signoff/injector.toml --only faults`` on
2026-12-20 reported it caught, and the offset bench on the patched netlist
gives 70.2 mV at tt with signoff's ngspice settings. The comparator's layout
script will carry the same change when the layout is drawn.

Cost
----

In ``make``, the injector's signoff run (the offset bench 31 times and the
delay bench at eight corners, then the same again on a clean copy and the
offset samples on the planted fault) took 15.7 CPU minutes, 2 minutes 20 s
on eight cores, on 2026-12-20. In ``make test``, ``tests/comparator.tcl``
takes about one CPU minute and ``tests/loop_comparator.tcl`` about 40 CPU
minutes (four 50 MHz cases of about seven minutes and four 14.318 MHz cases
of about three, in a local run on 2026-12-20). The loop
cases at ss_cold_low are left to ``make loop-comparator`` to keep CI within
an hour on two cores; that design run took 143 CPU minutes. A run of
``.ci/run`` held to two cores (``taskset -c 0,1``) on a fresh clone of this
change took 47 minutes (2843 s) on 2026-12-20, with the 8 loop cases at
about five to six minutes each at 50 MHz and two and a half at 14.318 MHz.
