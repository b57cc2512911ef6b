Comparator
==========

The comparator decides when the current in the sense switch that is on
reverses. It compares the on-side crystal node with the Kelvin VDD of that
side's sense switch, and drives ``CMP`` high when its ``+`` input is above its
``-`` input. It is drawn from kusel's generators and signed off on Magic's
extraction of its layout: drc, lvs and pex pass, and the offset rows, the
headroom row, the leak and supply rows and the kick's ramp are met at every
CI corner. The wiring slows the rest of the chain, and the drawn comparator
misses the 10 mV step delay and the 14.318 MHz ramp at five of the eight
corners and the 50 MHz ramp at all of them (Figures, Layout). Its gain chain
is a large first pair, three resistively loaded stages, the last with a
lead, and a push-pull output stage, behind an input matrix of T-switches
that keeps the leak that it draws from the selected crystal node inside the
0.1 mV row. Every row and loop case that it misses is in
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
of the pair test cell) into two p-channel loads in triode (W 4.48 um,
L 0.35 um, 4 fingers) with their gates at VSS. A load in triode with an overdrive of
about 0.7 V is a resistor whose mismatch is its threshold mismatch divided by
that overdrive, so it adds little offset, and the stage has no common-mode
loop to slow it. The drains sit where the tail current times the loads'
resistance puts them, and that is held by a replica: one load of 0.78 um
carries the current of a tail of 4 um, and an amplifier
compares its drain with a reference and sets the gate of every tail, so that
each stage's drains sit at the reference. The reference is a third of the way
from VDD to a replica of the pair's source, made by three equal p-channel
diodes in series with their bodies tied to their sources, and puts the
drains near VDD - 0.21 V at tt. The tail currents therefore follow the
loads' resistance over the corners: 216 uA in the first stage at tt, 117 uA
at sf_cold_low and 302 uA at ff_hot_high (operating points at the trip
point, outside signoff with its corner decks and ngspice settings,
2026-12-21, on the schematic before the layout changed the loads and the
replica load and gave every device the kit's source and drain resistance;
together those changes moved the supply current by at most 2.1 % over the
CI corners).

The second, third and fourth stages are smaller copies of the first, each
with loads in triode scaled to its current. At the trip point at tt the
first stage gains 2.5, the second and third 3.7 and 3.8, and the fourth
1.26 at DC, because of its lead (AC runs outside signoff with its corner
decks and ngspice settings, 2026-12-21). The fourth stage has a lead: its tail is split in two, one for each
side, and its sources are joined by an n-channel device in triode (W 1 um,
L 1 um, gate at VDD) with an n-channel capacitor of W 32 um, L 1 um from
each source to VDD. Below the corner set by that resistor and capacitor the
stage is degenerated and gains less; above it the capacitors bypass the
resistor. On a ramp this acts as a zero that cancels part of the other
stages' lag, so the stage's output crosses earlier than it would without it.
It is not the loop study's designed-in lead (the hand analysis, Loop
architecture), which moved the threshold: this one has no effect at DC, and
so leaves the offset and the trip point where they are.

The fifth stage drives ``CMP`` itself. Its n-channel pair (W 2 um) on a
tail of 43 uA mirrored from IBIAS at every corner feeds two p-channel diodes
(W 6 um); one is mirrored onto ``CMP`` and pulls it up, the other is mirrored
into an n-channel diode whose mirror pulls ``CMP`` down. At full steer one
mirror carries the whole tail and the other none, so ``CMP`` goes to the
rail (with 10 mV at the input, within 0.7 mV of each rail at tt and within
14 mV and 22 mV at ff_hot_high, in DC runs outside signoff), and no
inverter waits near its threshold on a slow input. The
mirrors are 1:1 and of equal size on both sides. A first version with 2 um
diodes mirrored 1:2 put the comparator's offset without mismatch at 1.3 mV
to 2.0 mV at tt, because its diodes needed so much gate voltage that the
mirrors' drain voltages differed widely; with these sizes it is -0.33 mV to
0.06 mV over the CI corners (Figures).

The schematic is written by ``cells/comparator/schematic.tcl`` from the
device table in ``cells/comparator/devices.tcl``, with a net label on every
terminal. Run it with ``tclsh`` after changing the table, and commit the
schematic and symbol with it.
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
       pfet mirror 8 / 0.35, 2; replica load pfet 0.78 / 0.35 on an nfet
       4 / 1; reference source follower nfet 4 / 2 on an nfet 1.25 / 1, and
       pfet 0.42 / 2 three times
   * - first stage
     - tail nfet 46 / 1, 23; pair nfet 64 / 2, 16; loads pfet 4.48 / 0.35, 4
   * - second stage
     - tail nfet 20 / 1, 10; pair nfet 16 / 0.35, 4; loads pfet 2.1 / 0.35, 2
   * - third stage
     - tail nfet 10 / 1, 5; pair nfet 8 / 0.35, 2; loads pfet 1.05 / 0.35, 2
   * - fourth stage and its lead
     - tails nfet 3.5 / 1 twice; pair nfet 4 / 0.35, 2; loads pfet 0.74 / 0.35;
       resistor nfet 1 / 1; capacitors nfet 32 / 1, 4 twice
   * - push-pull output stage
     - tail nfet 9 / 1, 3 from IBIAS; pair nfet 2 / 0.35, 2; diodes and
       their mirrors pfet 6 / 0.35, 2 four times; n-channel diode and mirror
       nfet 3 / 0.35, 2

Benches
-------

``benches/offset.sp`` moves XA around its Kelvin VDD with OFS and SWAP low
and finds the trip point (``offset_mv``) by bisection on operating points:
the two ends, 100 mV each way, must leave CMP on opposite sides of half the
supply, or the bench prints no offset, and 16 halvings end within 3.1 uV.
At that point it reports the least VDS minus VDSAT of the input pair and its
tail (``headroom_mv``), the first-stage devices that must stay in
saturation; the loads are in triode by design. The extracted comparator has
one device for every finger under names of Magic's, so the bench reads
copies: three kit devices of the pair's and the tail's sizes whose
terminals follow the comparator's nets ``plus``, ``minus``, ``d1``, ``d2``,
``tail1`` and ``nbias`` through voltage-controlled sources, which load
nothing. On the schematic the copies read what the devices themselves read,
to within 0.2 uV at tt, ss_cold_low and ff_hot_high with the schematic's
earlier source and drain resistance and to seven digits at tt with the
present one. The copies come after
the comparator in the deck, because each draws its own mismatch and would
otherwise shift the comparator's samples; under mismatch they may read a
millivolt away from the devices, and no row samples the headroom.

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
finds the trip point by bisection in the same way, over 30 mV each way and
within 0.92 uV, applies a step from 100 mV below it to 10 mV past it in each
direction (``delay_ns``), and then ramps up and down through it at the
loop's slopes of 0.081, 0.594 and 9.13 mV/ns (the hand analysis, Comparator
in the loop), between 10 mV on each side, or 3 mV for the slow kick ramp.
Each delay is the worse of the two edges, from the input's crossing to CMP
at half the supply, with CMP loaded by 2 fF. A project row holds
``supply_ua`` at 742 uA or less at every corner of both configurations. With
both inputs at VDD the output sits between the rails where the
comparator's own offset is near zero, and the figure then includes the
push-pull stage's mirrors at half their full current each.

The delay bench also prints the back end's own delay on the kick,
``delay_back_kick_ns``: at the trip point it reads the back end's input
(the fourth stage's outputs ``h1`` less ``h2``, which the layout labels),
and on the kick's ramp it times CMP from that input's passing the same
value, worse edge. No row holds it; it shows where the chain's time goes
(Speed, Layout).

Both trip searches were DC sweeps until the layout. On the extracted
comparator a sweep converged slowly in signoff's HSPICE compatibility mode
(151 gmin-stepping starts in one offset run, about 0.3 s a point), and the
offset bench took 81 s and the delay bench 193 s at tt, against 4 s and 16 s
on the schematic; without that mode the same offset run took 4.6 s.
Separate operating points converge at once. With the bisection the offset
bench takes 7.8 s and the delay bench 55 s on the extracted comparator at
tt. Against the sweeps the trip points moved by 0.7 uV (offset, extracted,
tt), 0.4 uV (offset, schematic, tt) and 0.05 uV (delay, extracted, tt), and
the kick's delay by 0.6 ps.

``tests/comparator.tcl`` runs the delay bench on a stand-in with known
unequal edge delays, in both orders, and checks that the worse edge is
reported, also for the back end, whose stand-in input lags the input by
0.5 ns, that a stand-in that never switches gives no figure, nor one whose
back-end input never moves, and that a planted supply draw of 123.4 uA and
of 687.6 uA reads with the 10 uA of IBIAS added. It runs the offset bench on
a stand-in with a planted trip point of each sign, which it must read within
5 uV, and on one that never switches, which must give no figure. For the
headroom the stand-in holds ``plus``, ``minus``, ``d1``, ``d2``, ``tail1``
and ``nbias`` at planted voltages that put the least margin on each of the
three devices in turn, with 10 mV between them, and one case just past the
50 mV row; a reference deck of bare kit devices at the same voltages gives
each case's expected figure, which the bench must match within 0.01 mV. A
stand-in that lost ``tail1`` must void the run. For the leak it plants a
current drawn from XA in each of the four states, the largest in each
position in turn, one drawn into XA, and one of 103 nA that reads just past
the row, each to be read within 0.5 uV. Its last case is the single-switch
matrix (Input matrix).

Figures
-------

The figures below are the drawn comparator's, from one run of ``signoff run
signoff/injector.toml`` (2026-12-21), which simulates the offset and delay
benches on Magic's extraction of the layout at every CI corner and the
offset bench at 30 mismatch samples at tt. Offsets are the plain runs. The
back end's delay on the kick is printed without a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Headroom (mV)
     - Step delay (ns)
     - Kick ramp (ns)
     - Back end on the kick (ns)
     - 14.318 MHz ramp (ns)
     - 50 MHz ramp (ns)
     - Supply (uA)
     - Leak (mV)
   * - tt
     - -0.17
     - 332.0
     - 2.30
     - 0.88
     - 1.02
     - 0.87
     - 1.58
     - 518.3
     - 0.000
   * - ss_cold_low
     - -0.18
     - 298.3
     - 3.41
     - 1.92
     - 1.07
     - 1.82
     - 2.53
     - 331.1
     - 0.000
   * - ss_hot_low
     - -0.39
     - 278.1
     - 3.23
     - 1.10
     - 1.23
     - 1.14
     - 2.20
     - 363.6
     - 0.000
   * - ff_hot_high
     - 0.06
     - 248.7
     - 1.89
     - 0.49
     - 0.99
     - 0.50
     - 1.21
     - 725.7
     - 0.008
   * - sf_cold_low
     - -0.10
     - 352.1
     - 3.79
     - 1.99
     - 0.94
     - 1.97
     - 2.68
     - 322.1
     - 0.000
   * - fs_cold_low
     - -0.28
     - 233.9
     - 2.30
     - 1.32
     - 1.06
     - 1.23
     - 1.69
     - 500.3
     - 0.000
   * - tt_cold_res_low
     - -0.18
     - 287.2
     - 2.65
     - 1.43
     - 0.98
     - 1.35
     - 1.96
     - 423.0
     - 0.000
   * - tt_hot_res_high
     - -0.36
     - 266.0
     - 2.72
     - 0.82
     - 1.11
     - 0.87
     - 1.82
     - 441.6
     - 0.000
   * - limit
     - see below
     - 50 or more
     - 2.5
     - 5
     - none
     - 1
     - 0.75
     - 742
     - 0.1

Over the 30 mismatch samples at tt the offset has a sigma of 1.74 mV against
2 mV for offset_sigma, and mean plus and minus three sigma reach -4.76 mV and
5.70 mV against 6 mV. The headroom, leak, supply and kick rows are met at
every CI corner. The step delay misses 2.5 ns at five corners (3.79 ns at
sf_cold_low), the 14.318 MHz ramp misses 1 ns at five (1.97 ns at
sf_cold_low), and the 50 MHz ramp misses 0.75 ns at all eight (2.68 ns at
sf_cold_low). Layout below gives the reasons and the attempts; the three
rows are in ``signoff/pending``. The full grid (``make release``) has not
been run on the drawn comparator.

The schematic, simulated with ``signoff sim ... --schematic`` at the same
corners on the same day, gives the same operating points within 2 % and
0.04 mV, because the extraction adds capacitance only: offsets of -0.39 mV
to 0.06 mV, headroom of at least 233.1 mV, supply of 315.4 uA to 718.4 uA and
``leak_mv`` of at most 0.0077 mV (ff_hot_high). Its 30 mismatch samples at
tt have a sigma of 1.71 mV; they are not the same draws, because the
extracted netlist has one device for every finger. Its delays are the
following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step delay (ns)
     - Kick ramp (ns)
     - Back end on the kick (ns)
     - 14.318 MHz ramp (ns)
     - 50 MHz ramp (ns)
   * - tt
     - 1.54
     - 0.16
     - 0.49
     - 0.19
     - 0.86
   * - ss_cold_low
     - 2.13
     - 0.78
     - 0.50
     - 0.81
     - 1.49
   * - ss_hot_low
     - 2.11
     - 0.20
     - 0.59
     - 0.25
     - 1.28
   * - ff_hot_high
     - 1.30
     - -0.08
     - 0.49
     - -0.06
     - 0.61
   * - sf_cold_low
     - 2.16
     - 0.71
     - 0.44
     - 0.77
     - 1.48
   * - fs_cold_low
     - 1.54
     - 0.55
     - 0.50
     - 0.56
     - 1.01
   * - tt_cold_res_low
     - 1.72
     - 0.56
     - 0.47
     - 0.58
     - 1.15
   * - tt_hot_res_high
     - 1.83
     - 0.09
     - 0.54
     - 0.13
     - 1.05

The layout thus leaves the offset and the leak where the schematic puts
them and adds 0.6 ns to 1.6 ns to the step delay, of which the back end
accounts for 0.50 ns to 0.64 ns on the kick. On the schematic the kick and the 14.318 MHz ramp run ahead of
their input at ff_hot_high, where the fourth stage's lead outweighs the
chain's lag; the extracted comparator is late by about 0.5 ns there.

Layout
------

``cells/comparator/layout.tcl`` draws the comparator from kusel's
generators, with the rows listed in ``cells/comparator/rows.tcl``. The block is a stack of bands, each a line of groups in tap
rings of their own: p+ rings around n-channel groups and n+ rings around
p-channel groups, the reference's second and third diodes in wells tied to
``vref`` and ``vmid``. From the bottom up the bands are:

.. list-table::
   :header-rows: 1

   * - Band
     - Groups
   * - tails
     - the first stage's tail under the input pair; the other stages' tails,
       the lead's resistor and capacitors and the back end's tail
   * - stages
     - the input pair (``kusel::diff_pair``, ABBA over BAAB, dummies at the row
       ends); the n-channel devices of stages two to five in stage order
   * - loads
     - the first stage's loads as one ABBA row of 2-finger units with
       dummies, in their own ring above the pair's drain columns; each later
       stage's loads and the push-pull stage's p-channel rows in a ring above
       that stage
   * - bias
     - replica, amplifier and bias mirror; the amplifier's p-channel mirror,
       the replica load and the reference
   * - logic
     - the n-channel devices of the control inverters, decoders and select
       buffers, then their p-channel devices in a band of their own
   * - matrix
     - the T-switches, their pull-ups, the Kelvin and the OFS switches

Every terminal leaves its device on a via 1 in the middle of its diffusion
strap, or beyond the end of its gate bar, and is taken to a routing channel
above its band: straight up on metal 2 to a metal 3 track. The loads band
sends its terminals down instead, on metal 4 through a via stack, into the
channel that it shares with the stages band, so that every stage net stays in
one channel and no metal 2 drop can meet one coming the other way. Nets share
tracks where their spans do not meet (left-edge assignment). A net that
reaches more than one channel, every port and the nets ``h1``, ``h2``,
``d1`` and ``d2`` get a metal 4 spine placed halfway between their
outermost stubs and moved out in 0.4 um steps until it clears every other spine and metal 4 drop
in the channels that it spans. Ports are labelled on their spines; ``h1`` and
``h2``, which the delay bench reads, and ``d1`` and ``d2``, which the
centroid check reads, are labelled there as well. ``kusel::device``,
``kusel::pair_device``, ``kusel::group``, ``kusel::band``,
``kusel::channel``, ``kusel::route::place_spines`` and ``kusel::spines`` in
``kusel/route.tcl`` do this, and ``tests/parameters.tcl`` checks their
refusals of bad parameters, drops that come too close on either metal, and
both directions of stub.

The later stages, the loads and the push-pull rows are drawn with sources on
both outer diffusions, so that a dummy sits on a supply or a tail, never on a
stage output; their schematic devices have two fingers for that. The first
stage's loads are 4 fingers of 1.12 um (4.48 um, against 4.83 um before),
which keeps the offset's 3-sigma row with 0.3 mV to spare: at 4.84 um the
extracted comparator's samples reached 6.01 mV. The switches and the logic
have no dummies, because they match nothing and each dummy is a device in
every extracted run. The replica load is 0.78 um (0.84 um before): the kit
gives a device with no ``nrd`` and ``nrs`` 0.14/W squares of source and drain
resistance, which Magic's netlist leaves at that, against the 0.29/W that the
schematic had, and the lower resistance raised the supply at ff_hot_high to
765.6 uA. The schematic now uses the kit's 0.14/W as well, so that it
predicts the extraction.

``make check-layout`` runs the guard-ring check on the comparator (204
n-channel devices in p+ rings and 213 p-channel devices in n+ rings) and the
centroid check on ``d1`` and ``d2``, whose devices' gate-area centroids agree
to 0.0000 um; the rows that hold the pair and its loads end in dummies. The
centroid check now asks that of the rows that hold a device on either net
only, and ``tests/layout_checks.tcl`` has a case with a bare row of another
net that must pass and one with an open dummy beside it that must fail.

Signoff extracts the comparator with capacitance only (``parasitics =
"c"``). With resistance as well Magic split its nets into 26,684 resistors,
and one delay run at tt had not ended after 7 minutes, against 2 minutes 13 s
with capacitance only (2026-12-21); eight corners and 30 offset samples would
not fit CI. A stage net runs some tens of micrometres of metal 3 and
metal 4 against loads of kilohms, so the resistance left out should be small
next to the devices', but it has not been measured. The block is 15,247 um^2. The extracted netlist holds
417 devices (80 of them shorted dummies) and 613 capacitors; the stage nets
carry 10 fF to 17 fF of wiring each, ``cmp`` 7.5 fF, and ``d1`` 46 fF and
``d2`` 39 fF, more than half of it to ``tail1`` and to each other, whose
rails run beside theirs in the pair.

That wiring is what slows the comparator. A stage's delay is its load
resistance times the capacitance at its output, which the wiring roughly
doubles on stages three and four and on the back end; at sf_cold_low the
chain's crossing on the 14.318 MHz ramp moved from 0.63 ns to 1.62 ns and the
back end's from 0.28 ns to 0.66 ns after it (probe runs outside signoff with
signoff's model header and settings, on the layout of attempt 2 at its first
sizes). Removing the wiring on ``cmp`` alone in a copy of the netlist took
the 14.318 MHz ramp at tt from 0.97 ns to 0.51 ns. More current would buy
speed back, but the supply row has 16 uA to spare at ff_hot_high; wider
first-stage loads would, but the offset row has 0.3 mV. Three layouts were
drawn, each recorded in ``doc/attempts`` (Comparator layout, attempts 1 to
3): spines to the right of the block (7.59 ns step delay at tt), spines at
the stubs with the loads above their stages (this layout), and each stage's
loads in a ring beside it in one band (3.74 ns at sf_cold_low against
3.51 ns for this layout at the same sizes). ``delay_ramp14`` and
``delay_ramp50`` carry those records as their ``out_of_reach`` lists; the
step row's limit is in the locked specification, which has no such list,
so its pending row names them.

``make design-netlist`` writes ``build/netlist/comparator_design.spice`` for
design runs, not for signoff: the schematic netlist with each device's
diffusion areas and perimeters as the rows draw them, the 80 dummies as
devices of their own, and the wiring expected of the layout as capacitors to
``vss``, 30 fF on ``d1`` and ``d2`` and 4 fF on each later net of the chain
(set in ``devices.tcl``). ``cells/comparator/design.tcl`` reads the row
tables, splits a diffusion between two gates in half and gives an end one
whole to its gate, as Magic does, and stops on a finger that matches no
schematic device or two, and on a device whose fingers do not add up to its
W and nf. ``tests/design_netlist.tcl`` checks it on rows worked by hand and
against the extraction, net by net. Magic writes a device whose two
diffusions are one net (a dummy, or Mcs4a and Mcs4b) with the whole of that
net's diffusion of its type as its source area, and leaves every other
device on the net its own share, so the extracted netlist carries those nets'
diffusion twice: ``tail1`` 62.06 um^2 against 33.06 um^2 drawn, ``vdd``
499.87 um^2 against 119.15 um^2. Taking the whole-net figure where Magic
writes one, every net but ``vdd`` agrees to 0.00001 um^2. On ``vdd`` the
n-type figure, 272.485 um^2 on the replica's right dummy, holds the n-taps,
which the tech file counts with n-diffusion, against 2.32 um^2 of n-channel
diffusion drawn; the test's row for it is on the pending list.

The planted half-width device also halves Mina in the layout script, where
the pair is then drawn as two plain rows of 16 fingers, 2 um for Mina and
4 um for Minb. In the signoff run above the mean plus and minus three sigma
reached 66.6 mV and 80.3 mV, far past offset_3sigma, so the fault is caught
on the drawn comparator.

Speed
-----

This section's figures were taken on the schematic before the layout, with
first-stage loads of 4.83 um, a replica load of 0.84 um and source and drain
resistance of 0.29/W squares; Figures and Layout give the drawn comparator's.

The comparator speed issue asked for a chain behind the large first pair
that holds every ramp row at every CI corner: a back end that reaches the
rails without an inverter at its threshold, tails whose current does not
fall at the cold corners, a time lead after the first stage, and settings
that follow the loop's phase where they help. This schematic has the back
end and a resized lead; its gain stages keep the replica bias, and it has no
phase-following setting. The 50 MHz ramp stays out of reach at the slow and
cold corners, and this section gives the analysis and the attempts.

Where the time goes on the 50 MHz ramp, from the input's crossing of the
trip point to each stage's differential output crossing zero and to CMP at
half the supply, on the rising ramp (transients of the delay bench's deck
outside signoff, with its corner decks and ngspice settings, 2026-12-21; a
stage's zero crossing differs from its value at the trip point by the
offsets after it, so the shares are approximate, and the falling ramp,
which signoff's worst-edge figure takes at most corners, is slower):

.. list-table::
   :header-rows: 1

   * - Schematic, corner
     - Matrix (ns)
     - Stage 1
     - Stage 2
     - Stage 3
     - Stage 4 with its lead
     - Back end
     - CMP (ns)
   * - previous, tt
     - 0.21
     - 0.52
     - 0.22
     - 0.16
     - -0.47
     - 0.49
     - 1.12
   * - previous, sf_cold_low
     - 0.28
     - 0.70
     - 0.32
     - 0.30
     - -0.09
     - 0.67
     - 2.17
   * - this, tt
     - 0.24
     - 0.37
     - 0.18
     - 0.15
     - -0.39
     - 0.36
     - 0.90
   * - this, ff_hot_high
     - 0.20
     - 0.33
     - 0.15
     - 0.11
     - -0.49
     - 0.40
     - 0.70
   * - this, ss_cold_low
     - 0.30
     - 0.46
     - 0.25
     - 0.25
     - -0.07
     - 0.33
     - 1.53
   * - this, sf_cold_low
     - 0.32
     - 0.49
     - 0.26
     - 0.28
     - 0.00
     - 0.33
     - 1.67

**Back end.** The previous back end, a pair into a mirror and two
inverters, took 1.82 ns (ff_hot_high) to 3.21 ns (ss_hot_low) on the kick's
ramp, from its input passing its own trip value to CMP, because the mirror
node and the inverters ran on 17 uA to 45 uA near their thresholds. The
push-pull stage (Topology) on a tail of 43 uA from IBIAS at every corner
takes 0.49 ns to 0.68 ns (``delay_back_kick_ns``, Figures). It brought the
kick and the 14.318 MHz ramp inside their rows at every corner; the step
needed the second stage's narrower pair and the first stage's wider loads
as well (below). On attempt 3's chain a back-end tail of 34 uA or 36 uA
saved 20 uA or 15 uA at fs, 85 C, 1.3 V but put the step at sf_cold_low at
2.54 ns or 2.52 ns.

**Bias.** A stage with loads in triode delays a ramp by about its loads'
resistance times its output node's capacitance; its tail current sets only
the loads' drop and, with the pair's transconductance, its gain. The replica
holds the drop, so the gain holds over the corners, and the current is the
drop over the loads' resistance: 117 uA in the first stage at sf_cold_low,
216 uA at tt and 302 uA at ff_hot_high. Tails that hold their current at the
cold corners do not speed such a stage up unless its loads also get wider,
which raises the current at 1.3 V in proportion, where the supply row binds
(735.6 uA at fs, 85 C, 1.3 V on the full grid against 742 uA). Two attempts
with fixed tails confirmed this (the first two below): with the loads kept,
the drop and the gain rose at the cold corners and the delays with them;
with the loads' gates regulated instead, the loads left their linear region
and every corner became as slow as the cold ones. The replica's amplifier
lets the drop run 45 mV over its reference at ff_hot_high and 10 mV under it
at sf_cold_low. Mirrors of L 1 um cut the first error to 11 mV, but at
sf_cold_low the amplifier's pair then had 30 mV across it and the first
tail fell from 117 uA to 105 uA, and mirrors of 4 um by 1 um left every
tail off there; the amplifier stays as it was. Only the back end's tail is
mirrored from IBIAS, because its speed is its current over its node
capacitance.

**Lead.** With the push-pull stage and the fourth stage's capacitors at
50 um, the kick and the 14.318 MHz ramp came out negative at tt, ss_hot_low,
ff_hot_high and tt_hot_res_high (-0.55 ns on the kick at ff_hot_high), and
a delay row met only by a negative figure fails. The fourth stage now runs
at 0.7 times its former current, with loads to match, which the full
grid's supply row needed and which also shortened the step at sf_cold_low
by 0.06 ns, and its capacitors are 32 um. Every ramp delay is positive at
every CI corner; the least is 0.095 ns, the kick at ff_hot_high.

How early a decision the loop takes was found in the behavioural loop, with
the fixed-delay comparator (0.5 ns) behind a time lead at its input: the
input limited to 5 mV, as the stages ahead of a lead limit it, through a
zero and a pole three times apart, so that a ramp's decision comes 0.5 ns
less the lead after its crossing (``tlead`` in
``benches/model/loop_ideal.sp``; candidates ``lead_time_*`` of
``make loop-study``, run on 2026-12-21 over the loop study's 48 cases with
the chosen codes and the tracked spread). With a lead of 0.5 ns, decisions
at the crossing, every case keeps growth of 45 % and period error of
0.4 % (least growth 67.3 %, largest period error 0.285 %). With 1 ns,
decisions 0.5 ns early, the 50 MHz fast end with 3 mV relaxes at the
blanking rate (period error 67.0 %) with both values of Rm, and from
1.5 ns the 14.318 MHz fast end with 3 mV does too, and the 50 MHz fast end
with 3 mV no longer starts. The earliest decision that the loop takes is
therefore at the crossing, and a lower limit of 0 ns on the ramp rows says
no more than signoff's rule that a delay met only by being negative fails.

The lead returns 0.39 ns at tt and 0.49 ns at ff_hot_high but nothing at
sf_cold_low and 0.07 ns at ss_cold_low: it acts while the stages before it
are linear, and at sf_cold_low those three stages gain 54 (35 at tt) and are
slower, so the third stage's output leaves its linear range sooner before
the crossing.

**Settings that follow the loop's phase** were not built. The kick and the
14.318 MHz ramps now meet their rows at every corner, so the gain setting
that the issue foresaw for them is not needed; a speed setting for the
50 MHz ramps after the code step would have to add current at every
corner, fs and ff at 1.3 V included, where the supply row leaves 6 uA.

**Why the 50 MHz ramp stays out of reach at the cold corners.** At
sf_cold_low, where it is worst, the input matrix costs 0.32 ns, the first
three stages 1.03 ns and the back end 0.33 ns on the rising ramp, and the
lead returns nothing, for 1.67 ns; the falling ramp takes 1.79 ns, against
0.75 ns.

- The matrix's share is the T-switch's resistance into the input pair's
  gate capacitance. Wider switches put more capacitance on the selected
  crystal node, which the loop does not tolerate (Input matrix).
- The first three stages' share is their loads' resistance times their
  nodes' capacitance. Halving it at the same gain needs loads of half the
  resistance, so twice the current at sf_cold_low; the replica gives
  ff_hot_high 2.6 times the current of sf_cold_low, so the first tail would
  carry about 600 uA there and the comparator about 1.3 mA against 742 uA
  (an estimate from the currents above, not a run).
  Fixed tails do not change that ratio usefully (attempts 1 and 2).
- Fewer stages with more gain each cost more: with L of 0.35 um or more each
  stage costs about 0.07 ns to 0.16 ns for each unit of its gain at
  sf_cold_low (0.49 ns for the first stage's 3.15, 0.26 ns for the
  second's 4.03, 0.28 ns for the third's 4.25, from AC runs at the trip
  point), the chain gains 54 ahead of the fourth stage there (35 at tt),
  which divides the later stages' offsets down, and at a fixed total gain
  the sum of the stages' delays is least near three to four stages.
- A lead that acts at the cold corners costs the gain that the offset row
  needs (attempt 4).
- Even a bias that gave sf_cold_low the whole 742 uA would, as an estimate
  by the same scaling rather than a run (stages 1 to 3 at half their delay),
  leave about 1.2 ns there.

The attempts of this issue, each run on the delay bench at the eight CI
corners outside signoff with signoff's corner decks and ngspice settings
(2026-12-21), the last three also in ``signoff sim``:

1. Gain-stage tails mirrored from IBIAS, triode loads kept: the 50 MHz ramp
   took 0.98 ns to 3.34 ns (sf_cold_low), the step 1.52 ns to 4.77 ns.
2. Tails from IBIAS with the loads' gates set by the replica loop, so that
   their resistance holds, and loads 1.5, 2 and 2.5 times wider: the loads
   left their linear region (the first stage gained 3.9 at tt and 8.9 at
   sf_cold_low with 2 times wider loads), and the 50 MHz ramp took 1.55 ns to
   2.65 ns, the step 2.60 ns to 4.97 ns.
3. The push-pull back end on a tail from IBIAS, a second-stage pair of
   16 um, a first stage with 1.15 times the current and the fourth stage's
   capacitors at 30 um: 0.659 ns (ff_hot_high) to 1.855 ns (sf_cold_low),
   with every other row met at the CI corners, but 757.9 uA at fs, 85 C,
   1.3 V on the full grid. Its loop run is in In the loop.
4. The same with a lead in the third stage as well (split tails, an
   n-channel resistor of 1 um by 2 um, capacitors of 10 um by 1 um) and the
   fourth stage's capacitors at 5 um. Because the third stage's output then
   stays linear for longer before the crossing, the fourth stage's lead acts
   at the cold corners too: the 50 MHz ramp took 0.366 ns to 0.958 ns
   (0.881 ns at ss_cold_low, 0.847 ns at ss_hot_low, 0.75 ns or less at the
   other five corners) and the step 0.89 ns to 2.11 ns, with every ramp
   delay at least 0.09 ns. But the resistor degenerates the third stage to
   a gain of 0.65 at DC (3.80 without it), the gain ahead of the back end
   falls from 38 to 7, and ``signoff sim`` gave an offset sigma of 4.16 mV
   over its 30 samples (mean minus three sigma -13.5 mV) against 2 mV.
   Third-stage leads that degenerate less (a resistor of 1.5 um to 3 um by
   1 um, capacitors of 15 um to 40 um, third-stage gain 1.4 to 2.1 at DC),
   with the fourth stage's capacitors at 5 um to 15 um, advanced less: the
   14.318 MHz ramp took 1.29 ns to 1.64 ns at sf_cold_low, past its row. Wider fourth-stage and back-end
   pairs (16 um and 8 um at L 0.7 um) behind the strong lead left the offset
   sigma at 3.47 mV and took the step to 5.97 ns at sf_cold_low.
5. This schematic: attempt 3 with the fourth stage at 0.7 times the current
   and its capacitors at 32 um. The 50 MHz ramp takes 0.70 ns
   (ff_hot_high) to 1.79 ns (sf_cold_low), the best figure of this chain
   with every other row met, and the row stays printed as unmet with it.

The second-stage pair trades the step and the ramps against the offset,
through the first stage's load capacitance (on attempt 3's chain): at 12 um
the offset sigma over signoff's 30 samples was 1.90 mV (mean plus three
sigma 5.86 mV against 6 mV) with the step at 2.48 ns at sf_cold_low; at
14 um 1.82 mV with the step at 2.52 ns; at 16 um 1.75 mV and 2.57 ns, which
the first stage's 1.15 times wider loads and tail bring to 2.49 ns with
1.83 mV; at 20 um 1.66 mV and 2.67 ns. Logic devices of L 0.5 um in the
select buffers would have cut the leak at fs, 85 C, 1.3 V by 12 uA, but
the pull-ups then turned off no earlier than the switches turned on at
sf_cold_low (1.18 ns after the PH edge for both), so they stay at L 0.35 um.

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
80 um at L 0.45 um, a 40 um pull-up) put 1.29 pF there, and in the
input-matrix schematic a narrower fifth-stage pair and a wider fifth-stage
tail made up the bench delay that their higher resistance cost. The
table's delays and supplies are on that schematic's gain chain, before the
speed issue.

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
   * - T-switches 64 / 0.35 and 80 / 0.45, pull-up 40 (kept)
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
comparator. The case deck includes a comparator netlist, the schematic's or
the extracted one, then this deck, then the kit's models
(``loop::write_comparator_deck`` in ``analysis/loop.tcl``), and the deck's
folder gets the ngspice start-up settings that signoff uses, with the kit
read in HSPICE compatibility mode. The control pins follow the loop's
drivers, both Kelvin inputs are the block's VDD, and an added offset is a
threshold shift of the ``+`` input device on top of the kit's own, so that it
also holds during OFS and follows SWAP. The case deck finds that device in
the netlist by its nets (gate ``plus``, diffusions ``d1`` and ``tail1``), one
instance in the schematic's and 16 fingers in the extracted one, shifts each
in a control block of its own, and the loop deck voids a run in which any
shift did not take; ngspice would otherwise print an error and run without
the offset, as a first run of the extracted cases did. ``tests/loop_lib.tcl``
checks the search on a netlist of three fingers, two of the device in
either order and one on ``d2``, and ``tests/loop_model.tcl`` runs a short
loop with the shift and one whose device name is lost, which must be
reported with no figures. The loop runs at 1.1 V and Rm
125 ohm at each device corner's process and temperature. The offsets are
added to the comparator's own (-0.17 mV at tt).

``tests/loop_comparator.tcl`` runs sixteen cases on the schematic at tt and
ss_cold_low (both crystals, both ends of the tracked spread, 0.1 mV and
3 mV), and judges them against growth of 40 % and period error of 0.5 %. In
a run on the schematic as the layout left it (2026-12-21, two at a time)
twelve pass. The four misses are the 50 MHz slow end with 0.1 mV and 3 mV at
tt (47.7 %, 0.770 % and 55.2 %, 0.510 %) and at ss_cold_low (43.3 %,
0.770 % and 45.2 %, 0.980 %), listed in ``signoff/pending``; the 50 MHz
fast end with 0.1 mV at ss_cold_low now keeps the margins (53.4 %,
0.465 %).

``make loop-comparator-extracted`` runs the same cases as the test, at
0.1 mV and 3 mV, around the extracted comparator at tt, ss_cold_low and
ff_hot_high. Its tt cases are from one run of it on 2026-12-21, and its
ss_cold_low and ff_hot_high cases from a run of the same decks after the
offset shift's read-back bound was widened to 1 uV, because the first run
had voided them all (six at a time, then eight, on eight cores). The
schematic's cases are from the loop test's run above for tt and ss_cold_low
and from a run of the same decks at ff_hot_high, two at a time, on the
same day. Each cell gives growth and period error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crystal, end
     - Extracted, 0.1 mV
     - Extracted, 3 mV
     - Schematic, 0.1 mV
     - Schematic, 3 mV
   * - tt
     - 50 MHz, fast
     - 45.3 %, 0.625 %
     - 51.4 %, 0.470 %
     - 60.6 %, 0.385 %
     - 64.7 %, 0.380 %
   * - tt
     - 50 MHz, slow
     - 35.4 %, 1.035 %
     - 36.5 %, 4.395 %
     - 47.7 %, 0.770 %
     - 55.2 %, 0.510 %
   * - tt
     - 14.318 MHz, fast
     - 90.4 %, 0.283 %
     - 87.6 %, 63.575 %
     - 92.4 %, 0.235 %
     - 92.1 %, 0.256 %
   * - tt
     - 14.318 MHz, slow
     - 83.5 %, 0.461 %
     - 86.8 %, 4.074 %
     - 86.7 %, 0.366 %
     - 90.7 %, 0.272 %
   * - ss_cold_low
     - 50 MHz, fast
     - 32.6 %, 0.930 %
     - 40.9 %, 0.670 %
     - 53.4 %, 0.465 %
     - 59.0 %, 0.430 %
   * - ss_cold_low
     - 50 MHz, slow
     - 24.4 %, 1.580 %
     - 31.0 %, 1.075 %
     - 43.3 %, 0.770 %
     - 45.2 %, 0.980 %
   * - ss_cold_low
     - 14.318 MHz, fast
     - 87.3 %, 0.434 %
     - 87.1 %, 63.575 %
     - 91.2 %, 0.298 %
     - 91.1 %, 0.371 %
   * - ss_cold_low
     - 14.318 MHz, slow
     - 80.6 %, 0.641 %
     - 85.3 %, 3.988 %
     - 85.1 %, 0.391 %
     - 90.0 %, 0.349 %
   * - ff_hot_high
     - 50 MHz, fast
     - 52.3 %, 0.480 %
     - 57.3 %, 0.405 %
     - 64.9 %, 0.360 %
     - 53.8 %, 54.820 %
   * - ff_hot_high
     - 50 MHz, slow
     - 38.4 %, 1.705 %
     - 37.0 %, 35.755 %
     - 55.3 %, 0.460 %
     - 59.4 %, 0.430 %
   * - ff_hot_high
     - 14.318 MHz, fast
     - 91.8 %, 0.296 %
     - 88.7 %, 63.575 %
     - 93.3 %, 0.182 %
     - 89.4 %, 63.575 %
   * - ff_hot_high
     - 14.318 MHz, slow
     - 86.6 %, 0.349 %
     - 91.0 %, 0.399 %
     - 88.8 %, 0.283 %
     - 92.1 %, 0.246 %

The extracted comparator keeps growth of 40 % and period error of 0.5 % in
9 of the 24 cases, against 18 for its schematic. Its decisions come
0.5 ns to 1.3 ns later on the ramps (Figures), and the loop loses margin
with them: the 50 MHz slow end misses at every corner, and
at ss_cold_low, where the comparator takes 2.53 ns on the 50 MHz ramp, so
does the fast end and growth falls to 24.4 %. With 3 mV the 14.318 MHz fast
end relaxes at the blanking rate (63.6 %) at all three corners, as the
schematic does at ff_hot_high, and the 14.318 MHz slow end with 3 mV at tt
and ss_cold_low and the 50 MHz slow end with 3 mV at tt and ff_hot_high
lose their period (4.0 % to 35.8 %) with growth still above 30 %. No case
stalls. On the schematic as the layout left it, the 50 MHz fast end with
3 mV at ff_hot_high now relaxes too (54.8 %), where its decisions run ahead
of the input (-0.08 ns on the kick); with the schematic before the layout
it kept 66.0 %, 0.340 %. Every miss of the extracted comparator is in
``signoff/pending`` with these figures, and the layout attempts that did
not buy the time back are those of Layout.

``make loop-comparator`` runs the design run below, at four device corners
and offsets of 0.1, 1 and 3 mV. Its figures are from one run of ``make
loop-comparator`` on the schematic before the layout (2026-12-21), which
took 197 CPU minutes with eight cases at a time on eight cores; its 50 MHz
cases took 318 s to 430 s each in that run, against the 333 s that the
third review timed for one such run. It has not been run again on the
schematic as the layout left it.

Each cell gives growth and period error. 36 of the 48 cases keep growth of
40 % and period error of 0.5 %, against 31 for the input-matrix schematic
and 37 for attempt 3 of Speed. That attempt's run of ``make
loop-comparator`` (2026-12-21) differs from this one by at most 1.3 points
of growth and 0.125 points of period error in every case but the 50 MHz
slow end with 1 mV at tt_hot_res_high (50.8 %, 0.600 % there), and its
extra case kept is the 50 MHz slow end with 3 mV at tt (55.0 %, 0.460 %):
its fourth stage's larger current made it 0.08 ns faster on the 50 MHz ramp
at tt, and the full grid's supply row took that back (Speed). No case
stalls. Against the input-matrix schematic the 50 MHz slow end improved
most: with 3 mV at tt from 41.6 %, 1.770 % to 53.8 %, 0.505 %, and with
0.1 mV at ff_hot_high from 41.2 %, 1.200 % to 52.5 %, 0.520 %; the 50 MHz
fast end with 0.1 mV at tt and tt_hot_res_high now keeps the margins. At
ss_cold_low, where the comparator takes 1.62 ns on the 50 MHz ramp, the
slow end misses with every offset.

Two cases that passed before now miss: the 14.318 MHz fast end with 3 mV at
ff_hot_high and tt_hot_res_high relaxes at the blanking rate (period error
63.6 %). The loop does that past 3 mV at the fast end with the fixed-delay
comparator too (the hand analysis, Loop architecture; design review finding
17), and the faster kick and 14.318 MHz decisions of this schematic (0.09 ns
and 0.11 ns at ff_hot_high against 0.90 ns and 0.28 ns before) bring that
edge down to 3 mV plus the comparator's own offset there. The behavioural
loop's lead study (Speed) shows the same edge moving with earlier
decisions. It is a limit of the loop's blanking and start code at the fast
end, which the comparator cannot move without slowing the decisions that
the slow end needs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crystal, end
     - 0.1 mV
     - 1 mV
     - 3 mV
   * - tt
     - 50 MHz, fast
     - 59.3 %, 0.395 %
     - 60.9 %, 0.390 %
     - 63.7 %, 0.385 %
   * - tt
     - 50 MHz, slow
     - 47.1 %, 0.770 %
     - 47.4 %, 0.815 %
     - 53.8 %, 0.505 %
   * - tt
     - 14.318 MHz, fast
     - 92.1 %, 0.257 %
     - 93.2 %, 0.255 %
     - 92.1 %, 0.313 %
   * - tt
     - 14.318 MHz, slow
     - 86.3 %, 0.351 %
     - 87.8 %, 0.290 %
     - 90.5 %, 0.320 %
   * - ss_cold_low
     - 50 MHz, fast
     - 51.5 %, 0.540 %
     - 53.7 %, 0.455 %
     - 57.5 %, 0.450 %
   * - ss_cold_low
     - 50 MHz, slow
     - 41.7 %, 0.850 %
     - 43.7 %, 0.725 %
     - 43.7 %, 1.055 %
   * - ss_cold_low
     - 14.318 MHz, fast
     - 91.0 %, 0.272 %
     - 92.4 %, 0.268 %
     - 91.1 %, 0.363 %
   * - ss_cold_low
     - 14.318 MHz, slow
     - 84.8 %, 0.386 %
     - 86.6 %, 0.378 %
     - 89.8 %, 0.375 %
   * - ff_hot_high
     - 50 MHz, fast
     - 62.7 %, 0.350 %
     - 64.0 %, 0.350 %
     - 66.0 %, 0.340 %
   * - ff_hot_high
     - 50 MHz, slow
     - 52.5 %, 0.520 %
     - 54.4 %, 0.460 %
     - 57.4 %, 0.440 %
   * - ff_hot_high
     - 14.318 MHz, fast
     - 92.8 %, 0.255 %
     - 93.9 %, 0.270 %
     - 90.9 %, 63.575 %
   * - ff_hot_high
     - 14.318 MHz, slow
     - 88.2 %, 0.272 %
     - 90.5 %, 0.318 %
     - 91.9 %, 0.276 %
   * - tt_hot_res_high
     - 50 MHz, fast
     - 60.2 %, 0.410 %
     - 61.6 %, 0.360 %
     - 64.1 %, 0.395 %
   * - tt_hot_res_high
     - 50 MHz, slow
     - 45.2 %, 1.080 %
     - 48.5 %, 0.725 %
     - 54.4 %, 0.430 %
   * - tt_hot_res_high
     - 14.318 MHz, fast
     - 92.5 %, 0.250 %
     - 93.5 %, 0.265 %
     - 91.0 %, 63.575 %
   * - tt_hot_res_high
     - 14.318 MHz, slow
     - 87.0 %, 0.339 %
     - 89.3 %, 0.313 %
     - 90.8 %, 0.332 %

The first schematic's loop figures were run without the compatibility mode
and are not repeated here; its table is in this guide's history.

Attempts
--------

The attempts of the speed issue, which led to this schematic from the
input-matrix schematic, are in Speed. Those below came before it: the first
eight led to the first schematic, the rest to the second, whose gain chain
the input-matrix schematic kept with a narrower fifth-stage pair and a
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
one device of the first stage's pair, in the schematic (64 um to 32 um, 16
fingers kept) and in the layout script, where the pair is then drawn as two
plain rows of 16 fingers, 2 um wide for ``Mina`` and 4 um for ``Minb``. Its
[[fault]] entry in ``signoff/injector.toml`` rebuilds the layouts and the
netlists and expects ``spec:offset_3sigma`` to fail. In the signoff run of
Figures it was caught on the extracted layout: mean plus and minus three
sigma of 66.6 mV and 80.3 mV over the 30 samples, against 6 mV. The
systematic offset of the patched layout at tt is 76.7 mV (``signoff sim``,
2026-12-21).

Cost
----

On the extracted comparator one run of the offset bench takes 7.8 s and one
of the delay bench 55 s at tt, so the signoff run of the injector, with its
eight corners, 30 offset samples and the planted fault's 30 more, took
20.7 CPU minutes (2 minutes 53 s on eight cores, 2026-12-21), against about
7 that the schematic's bench times give for the same runs. Drawing the comparator takes about a second, and its
layout checks in ``make check-layout`` about five.

In ``make test``, ``tests/comparator.tcl`` takes about 67 CPU seconds and
``tests/loop_comparator.tcl`` about 50 CPU minutes: eight 50 MHz cases of
239 s to 297 s and eight 14.318 MHz cases of 82 s to 106 s, in a run of the
test alone, two at a time (2026-12-21).
``tests/loop_model.tcl``'s two short loops for the offset shift add about
26 s. The loop cases at ff_hot_high and tt_hot_res_high, and those with
1 mV, are left to ``make loop-comparator`` to keep CI within an hour on two
cores. A 50 MHz case with the extracted comparator takes about 25 CPU
minutes against about 5 with the schematic, which is why ``make
loop-comparator-extracted`` runs the two offsets only and no CI step runs it.

``.ci/run`` on a clean clone of the change that drew the layout, with an
empty HOME and held to two cores (``taskset -c 0,1``), took 43 minutes 40 s
and 82 CPU minutes on 2026-12-21 (376 passed, 0 failed, 9 listed misses);
the later changes of this guide's version add the two short loops and
change the loop decks' offset shift, not their run time.
