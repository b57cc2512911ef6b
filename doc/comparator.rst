Comparator
==========

The comparator decides when the current in the sense switch that is on
reverses. It compares the on-side crystal node with the Kelvin VDD of that
side's sense switch, and drives ``CMP`` high when its ``+`` input is above its
``-`` input. Its gain chain is a wide input pair at the area that the offset
row needs, three further differential stages, all four loaded by poly
resistors on tails mirrored from IBIAS, a time lead in the fourth stage, and
a push-pull output stage, behind an input matrix of T-switches that keeps
the leak that it draws from the selected crystal node inside the 0.1 mV row.

The chain is designed on a design netlist that carries the layout's
diffusions, dummies and expected wiring (Design netlist). On it the step
delay is 2.18 ns or less, the kick and the 14.318 MHz ramp lie between
0.03 ns and 0.27 ns, and the supply is 724 uA or less over the full grid; on
the schematic the offset sigma is 1.67 mV or less and mean plus and minus
three sigma lie within 5.46 mV at every point of the full grid. The 50 MHz
ramp takes 0.87 ns to 1.23 ns against 0.75 ns and stays listed as out of
reach (Chain). The chain is drawn in the floorplan of the previous chain,
whose wiring is heavier than the design netlist allows, so after extraction
the step misses 2.5 ns at two corners (Figures); the next layout is drawn
for this chain by signal flow. Every row and loop case that it misses is in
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

Every tail is mirrored from the IBIAS pin by a diode of 4 um by 0.5 um, so
the stages' currents hold over the corners, and they run at a quarter of the
current density of the previous chain's, which keeps them out of triode at
1.1 V and the cold corners. A poly resistor's value moves with the res
corner and about 0.05 % per kelvin, not with the transistors' overdrive, so
each stage's drop and gain hold too. The res corner is part of every
configuration's corners (ss with res high, ff with res low, and the two tt
corners of ``signoff/injector.toml`` at each end).

The first stage is an n-channel pair of W 128 um and L 1 um (16 fingers of
8 um each) on a tail of about 310 uA, into two res_high_po resistors of
2.85 um by 13.1 um (about 1.63 kohm). The pair has the area of the previous
64 um by 2 um pair, so its own mismatch is the same, but it runs nearer weak
inversion and gains more for the same drop (3.2 at ff, 85 C, 1.1 V and 4.5
at sf, -40 C, 1.1 V), which divides the later stages' offsets down further. The
drop is 0.21 V to 0.27 V, which leaves the pair and its tail at least
180 mV of headroom at every CI corner.

The second, third and fourth stages are smaller copies: pairs of 25 um,
12 um and 8 um at L 0.35 um on tails of about 95 uA, 56 uA and 2 x 19 uA,
into res_high_po loads of 0.69 um by 8.84 um, 0.35 um by 5 um and 0.35 um by
12 um. (The currents and gains of this section are from operating points
and low-frequency AC runs of the schematic at the input's zero, made with
``signoff sim`` on decks outside the repository, 2026-12-21.) The fourth
stage has the lead: its tail is split in two, one for
each side, its sources are joined by a res_high_po resistor of 0.35 um by
21 um (about 21.9 kohm) and each source has an n-channel capacitor of W
20 um, L 1 um to VDD. Below the corner that the resistor and capacitor set
the stage is degenerated and gains less; above it the capacitors bypass the
resistor. On a slow ramp this acts as a zero that advances the stage's
output, so CMP crosses about a nanosecond earlier than the chain alone
would. The degeneration (the resistor against the pair's transconductance,
about four) makes the advance depend on the resistor and the capacitor
rather than on the pair, and a poly resistor holds it over the corners
better than the n-channel resistor of the previous chain, whose advance
ranged from 0.67 ns to 1.32 ns on the 14.318 MHz ramp over the CI corners
(Comparator chain, attempt 1).

The fifth stage drives ``CMP`` itself. Its n-channel pair (W 6 um) on a
tail of about 70 uA feeds two p-channel diodes (W 6 um); one is mirrored onto
``CMP`` and pulls it up, the other is mirrored into an n-channel diode
(W 4 um) whose mirror pulls ``CMP`` down. At full steer one mirror carries
the whole tail and the other none, so ``CMP`` goes to the rail, and no
inverter waits near its threshold on a slow input. At the trip point
``CMP`` sits at half the supply while the diodes sit at their own gate
voltages, and the drain voltages that differ make the pull-down path weaker
at 1.1 V than at 1.3 V. The p-channel device that feeds the n-channel diode
is 6.4 um wide against 6 um for the others, which centres that error over
the supply range. Without the skew, on an earlier version of this chain, the
back end's input sat between -1.4 mV and 15.3 mV at the trip point over the
full grid, -0.56 mV to 0.04 mV referred to the input (operating points,
``signoff sim`` on a deck outside the repository, 2026-12-21); with it the
systematic offset is -0.19 mV to 0.26 mV at the CI corners after extraction
(Figures).

The schematic is written by ``cells/comparator/schematic.tcl`` from the
device table in ``cells/comparator/devices.tcl``, with a net label on every
terminal; a resistor's row gives its two ends as drain and source and its
body net as bulk. Run it with ``tclsh`` after changing the table, and commit
the schematic and symbol with it. ``tests/comparator.tcl`` checks that the
committed views are its output.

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
   * - bias
     - diode nfet 4 / 0.5 on the IBIAS pin
   * - first stage
     - tail nfet 128 / 0.5, 32; pair nfet 128 / 1, 16; loads res_high_po
       2.85 / 13.1
   * - second stage
     - tail nfet 40 / 0.5, 10; pair nfet 25 / 0.35, 4; loads res_high_po
       0.69 / 8.84
   * - third stage
     - tail nfet 24 / 0.5, 6; pair nfet 12 / 0.35, 2; loads res_high_po
       0.35 / 5
   * - fourth stage and its lead
     - tails nfet 8 / 0.5, 2 twice; pair nfet 8 / 0.35, 2; loads
       res_high_po 0.35 / 12; resistor res_high_po 0.35 / 21; capacitors
       nfet 20 / 1, 4 twice
   * - push-pull output stage
     - tail nfet 30 / 0.5, 8; pair nfet 6 / 0.35, 2; diodes and the pull-up
       mirror pfet 6 / 0.35, 2 three times; mirror into the n-channel diode
       pfet 6.4 / 0.35, 2; n-channel diode and mirror nfet 4 / 0.35, 2

Benches
-------

``benches/offset.sp`` moves XA around its Kelvin VDD with OFS and SWAP low
and finds the trip point (``offset_mv``) by bisection on operating points:
the two ends, 100 mV each way, must leave CMP on opposite sides of half the
supply, or the bench prints no offset, and 16 halvings end within 3.1 uV.
At that point it reports the least VDS minus VDSAT of the input pair and its
tail (``headroom_mv``), the first-stage devices that must stay in
saturation. The extracted comparator has one device for every finger
under names of Magic's, so the bench reads copies: three kit devices of the
pair's and the tail's sizes whose terminals follow the comparator's nets
``plus``, ``minus``, ``d1``, ``d2`` and ``tail1`` and the tails' gate, the
IBIAS pin, through voltage-controlled sources, which load nothing. On the
schematic the copies read what the devices themselves read, to the 0.01 mV
printed at tt, ss_cold_low and ff_hot_high (a copy of the bench that prints
both, 2026-12-21). The copies come after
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
(Design netlist, Layout).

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
and the ``ibias`` pin at planted voltages that put the least margin on each of the
three devices in turn, with 10 mV between them, and one case just past the
50 mV row; a reference deck of bare kit devices at the same voltages gives
each case's expected figure, which the bench must match within 0.01 mV. A
stand-in that lost ``tail1`` must void the run. For the leak it plants a
current drawn from XA in each of the four states, the largest in each
position in turn, one drawn into XA, and one of 103 nA that reads just past
the row, each to be read within 0.5 uV. Its last case is the single-switch
matrix (Input matrix).

Design netlist
--------------

The chain is judged on a design netlist before it is drawn, because the
drawn devices and their wiring slowed the previous chain by 0.6 ns to 1.6 ns
after extraction. ``make design-netlist`` writes
``build/netlist/comparator_design.spice``: the schematic netlist with each
device's diffusion areas and perimeters as the rows of
``cells/comparator/rows.tcl`` draw them, the 48 dummies as devices of their
own, and the wiring that the layout may add as capacitors to ``vss``, 30 fF
on ``d1`` and ``d2`` (inside the input pair) and 4 fF on each later net of
the chain (``e1`` to ``h2``, ``pa``, ``pb``, ``nn`` and ``cmp``, set in
``devices.tcl``). The resistors stay as the schematic has them, because
their model carries their capacitance. ``cells/comparator/design.tcl`` reads
the row tables, splits a diffusion between two gates in half and gives an
end one whole to its gate, as Magic does, and stops on a finger or resistor
body that matches no schematic device or two, and on a device whose fingers
do not add up to its W and nf. ``tests/design_netlist.tcl`` checks it on rows
worked by hand and against the extraction of the drawn comparator: the same
fingers, dummies and resistors, and the same diffusion area on every net.

Magic writes a device whose two diffusions are one net (a dummy, or Mcs4a
and Mcs4b) with the whole of that net's diffusion of its type as its source
area, and still gives every other device on the net its own share, so the
extracted netlist carries those nets' diffusion twice (``tail1``, the other
tails, ``s4a`` and ``s4b``), and it counts n-taps with n-diffusion. The test
compares the whole-net figure where Magic writes one. The extra junction
makes the extracted runs a little pessimistic; it has not been measured
apart.

``make design`` runs ``signoff sim signoff/design.toml delay --schematic`` on
it at the eight CI corners, with the chain's targets as rows: step delay
2.2 ns or less, kick and 14.318 MHz ramp from 0 to 4 ns and to 0.85 ns, and
the 50 MHz ramp as low as it goes. Its delays, next to the plain
schematic's (``signoff sim signoff/injector.toml delay --schematic``), both
run on 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ns)
     - Kick (ns)
     - 14.318 MHz ramp (ns)
     - 50 MHz ramp (ns)
     - Back end on the kick (ns)
   * - tt
     - 1.62 (1.48)
     - 0.10 (0.03)
     - 0.15 (0.06)
     - 1.00 (0.83)
     - 0.58 (0.41)
   * - ss_cold_low
     - 1.87 (1.69)
     - 0.06 (0.01)
     - 0.16 (0.10)
     - 1.23 (1.06)
     - 0.59 (0.41)
   * - ss_hot_low
     - 2.18 (2.02)
     - 0.20 (0.13)
     - 0.25 (0.18)
     - 1.23 (1.05)
     - 0.66 (0.47)
   * - ff_hot_high
     - 1.49 (1.34)
     - 0.23 (0.12)
     - 0.26 (0.15)
     - 0.87 (0.70)
     - 0.56 (0.40)
   * - sf_cold_low
     - 1.73 (1.61)
     - 0.21 (0.13)
     - 0.27 (0.17)
     - 1.07 (0.92)
     - 0.53 (0.37)
   * - fs_cold_low
     - 1.58 (1.40)
     - 0.03 (-0.01)
     - 0.11 (0.06)
     - 1.04 (0.89)
     - 0.57 (0.41)
   * - tt_cold_res_low
     - 1.47 (1.36)
     - 0.23 (0.14)
     - 0.26 (0.17)
     - 0.89 (0.75)
     - 0.54 (0.38)
   * - tt_hot_res_high
     - 2.14 (1.98)
     - 0.11 (0.05)
     - 0.17 (0.10)
     - 1.20 (1.02)
     - 0.62 (0.44)

The first figure of each cell is the design netlist's and the one in
parentheses the plain schematic's. Every target is met on the design
netlist; the step has 0.02 ns to spare at ss_hot_low. On the plain
schematic the kick runs 0.01 ns ahead of its input at fs_cold_low, which the
drawn devices take back. The supply is 699.0 uA at ff_hot_high on both, and
724.4 uA at fs, 85 C, 1.3 V over the full grid, both netlists alike (an
operating point as the delay bench's, on the grid's 28 points).

The chain is most sensitive to ``cmp`` and to the fourth stage's outputs.
With 10 fF more on one net, or on each of a pair, the delays move as
follows (design netlist, ``signoff sim`` at ss_hot_low and tt,
2026-12-21):

.. list-table::
   :header-rows: 1

   * - Net with 10 fF more
     - Step at ss_hot_low / tt (ns)
     - Kick at ss_hot_low / tt (ns)
   * - ``d1`` and ``d2``
     - +0.030 / +0.030
     - +0.018 / +0.016
   * - ``e1`` and ``e2``
     - +0.056 / +0.051
     - +0.051 / +0.044
   * - ``f1`` and ``f2``
     - +0.046 / +0.046
     - +0.064 / +0.057
   * - ``h1`` and ``h2``
     - +0.088 / +0.079
     - +0.144 / +0.127
   * - ``s4a`` and ``s4b``
     - -0.004 / -0.005
     - -0.092 / -0.083
   * - ``pa`` and ``pb``
     - +0.055 / +0.051
     - +0.046 / +0.042
   * - ``nn``
     - +0.037 / +0.030
     - +0.012 / +0.011
   * - ``cmp``
     - +0.102 / +0.092
     - +0.422 / +0.378

``cmp`` costs about 10 ps a femtofarad on the step and 40 ps on the kick,
because on a slow ramp the push-pull stage charges it with the small
difference current of its pair; ``h1`` and ``h2`` come next. ``d1`` and
``d2`` cost about 3 ps a femtofarad each. Capacitance on the lead's sources
adds to the lead.

Figures
-------

The figures below are the drawn comparator's, from one run of ``signoff run
signoff/injector.toml --only drc,lvs,pex,spec`` (2026-12-21), which
simulates the offset and delay benches on Magic's extraction of the layout
(capacitance only) at every CI corner, and the offset bench at 30 mismatch
samples at tt and at sf_cold_low. Offsets are the plain runs. The back end's
delay on the kick is printed without a row.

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
     - -0.01
     - 277.6
     - 2.03
     - 0.40
     - 0.86
     - 0.43
     - 1.41
     - 654.0
     - 0.000
   * - ss_cold_low
     - -0.12
     - 325.8
     - 2.35
     - 0.42
     - 0.90
     - 0.45
     - 1.66
     - 600.0
     - 0.000
   * - ss_hot_low
     - -0.12
     - 203.2
     - 2.67
     - 0.54
     - 0.98
     - 0.55
     - 1.70
     - 630.4
     - 0.000
   * - ff_hot_high
     - 0.26
     - 246.8
     - 1.86
     - 0.51
     - 0.83
     - 0.55
     - 1.26
     - 709.9
     - 0.008
   * - sf_cold_low
     - -0.08
     - 306.5
     - 2.09
     - 0.51
     - 0.78
     - 0.56
     - 1.46
     - 624.1
     - 0.000
   * - fs_cold_low
     - -0.18
     - 334.1
     - 2.03
     - 0.34
     - 0.87
     - 0.39
     - 1.44
     - 607.4
     - 0.000
   * - tt_cold_res_low
     - -0.19
     - 361.0
     - 1.82
     - 0.53
     - 0.82
     - 0.55
     - 1.27
     - 619.8
     - 0.000
   * - tt_hot_res_high
     - -0.07
     - 180.7
     - 2.61
     - 0.42
     - 0.91
     - 0.46
     - 1.67
     - 644.0
     - 0.000
   * - limit
     - see below
     - 50 or more
     - 2.5
     - 0 to 5
     - none
     - 0 to 1
     - 0 to 0.75
     - 742
     - 0.1

Over 30 mismatch samples the offset has a sigma of 0.98 mV at tt and
0.87 mV at sf_cold_low against 2 mV, and mean plus and minus three sigma lie
within -2.90 mV and 2.97 mV at tt and -2.66 mV and 2.58 mV at sf_cold_low
against 6 mV. They are lower than the schematic's (1.15 mV at sf, -40 C,
1.1 V, the same point as sf_cold_low, on the full grid; Offset), because the
extracted netlist has one device for every finger and so draws other
samples. The headroom,
leak, supply, kick and 14.318 MHz ramp rows are met at every CI corner; the
14.318 MHz ramp, which missed at five corners before, is met with 0.44 ns
to spare. The step misses 2.5 ns at ss_hot_low (2.67 ns) and
tt_hot_res_high (2.61 ns), the corners where the resistors run highest, and
the 50 MHz ramp misses 0.75 ns everywhere; both rows are in
``signoff/pending``. The extracted delays run 0.2 ns to 0.5 ns behind the
design netlist's, because this layout carries more wiring than the design
netlist allows (Layout).

Offset
------

On the schematic the offset holds at every point of the full grid with
margin: 30 samples at each of the 20 points (``signoff sim
signoff/injector_full.toml offset --samples 30 --schematic``, 2026-12-21)
give a sigma of 1.01 mV (ss, -40 C, 1.3 V) to 1.67 mV (ff, 85 C, 1.1 V)
against 2 mV, and mean plus and minus three sigma within -5.46 mV and
4.64 mV against 6 mV. The previous chain reached 2.07 mV and 6.57 mV. The
sigma at each point:

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C, 1.1 V
     - -40 C, 1.3 V
     - 85 C, 1.1 V
     - 85 C, 1.3 V
   * - tt
     - 1.15
     - 1.10
     - 1.38
     - 1.33
   * - ss
     - 1.04
     - 1.01
     - 1.23
     - 1.19
   * - ff
     - 1.32
     - 1.25
     - 1.67
     - 1.58
   * - sf
     - 1.15
     - 1.10
     - 1.39
     - 1.33
   * - fs
     - 1.14
     - 1.10
     - 1.47
     - 1.39

The offset is now largest where it is hot and the resistors run low (ff,
85 C), because there the stages gain least: the first stage 3.2 against 4.5
at sf, -40 C, 1.1 V. The shift of each device or resistor by one sigma of
its mismatch, each in turn, with the trip point found again (operating
points of the offset bench's search, ``signoff sim`` on a deck outside the
repository, 2026-12-21), shows what makes it up at ff, 85 C, 1.1 V, summed
in squares per pair:

.. list-table::
   :header-rows: 1

   * - Devices
     - One sigma, referred to the input (mV)
   * - second-stage pair
     - 0.81
   * - input pair
     - 0.71
   * - push-pull stage, its pair and mirrors
     - 0.48
   * - third-stage pair
     - 0.37
   * - first-stage resistors
     - 0.30
   * - second-stage resistors
     - 0.20
   * - fourth-stage pair
     - 0.19
   * - fourth- and third-stage resistors
     - 0.15 and 0.11
   * - all, summed in squares
     - 1.31

The 30 samples give 1.67 mV there, 1.28 times the sum, because these fixed
samples happen to draw the larger devices' shifts wide; at ff, -40 C, sf,
85 C and sf, -40 C, all at 1.1 V, the ratio is 1.25, 1.23 and 1.18. The systematic part is -0.06 mV there and
-0.12 mV to 0.01 mV at the other three corners of the same kind of run.

Chain
-----

The previous chain loaded each stage with p-channel devices in triode and
set every tail from a replica, so that each stage's drop held at a
reference. Its currents then followed the loads' resistance: 322 uA to
331 uA at the cold corners, where its delays were longest, against 725.7 uA
at ff_hot_high, where the supply row binds. A triode load's mismatch is its
threshold mismatch over its overdrive, which fell from about 0.65 V at tt to
0.37 V at sf, -40 C, 1.1 V, so its offset grew at the sf corners (sigma
2.07 mV there). Its step delay was 2.16 ns at sf_cold_low on the schematic
and 3.79 ns after extraction.

Resistor loads on tails from IBIAS answer both. The current holds over the
corners (600 uA to 710 uA at the CI corners, 724 uA at most over the full
grid), so the cold corners get about twice the previous chain's, and a poly
resistor matches to 2.06 % over the square root of its area in um^2 at every
corner. The resistor's value moves with the res corner (plus and minus about
14 %) and by 0.05 % per kelvin, so the slowest corners are now ss_hot_low and
tt_hot_res_high, where the resistors are highest and the transistors hot.
The attempts that led to this chain are recorded in ``doc/attempts``
(Comparator chain, attempts 1 to 6); each was run on a draft of the design
netlist with ``signoff sim`` at the CI corners.

1. Resistor loads behind the previous pair, with the previous lead (an
   n-channel resistor): the step held 2.04 ns, but the lead's advance
   followed that resistor over the corners.
2. A poly resistor in the lead: the kick and the 14.318 MHz ramp spread
   less; the fourth stage's split tails sat in triode at the cold and slow
   corners and still moved the advance.
3. A wider fourth-stage pair and less drop in the third stage lifted those
   tails; the offset then missed at the hot ff corner (2.37 mV), where the
   push-pull stage's own offset came through a chain that gains only about
   13 at DC there.
4. Tails at a quarter of the current density, a fifth stage and wider
   push-pull mirrors: the density bought up to 0.08 ns at ss_hot_low; the
   other two cost the step or the supply.
5. The input pair at the same area with a shorter gate (128 um by 1 um):
   the later stages' offsets are divided more, and the drop that it
   allowed to fall paid for its wider drains.
6. This chain: the push-pull stage's mirror skewed to centre its
   systematic offset, and the second, third and lead sized against the
   step and the offset at their limits.

The step and the offset now limit each other at ss_hot_low and at ff,
85 C, 1.1 V. On the design netlist a third-stage pair of 12 um against 8 um
took 3.5 % off the offset's sum of squares there (the sensitivity of
Offset) for 0.04 ns more step at ss_hot_low, first-stage resistors 3 %
longer with the lead's resistor 0.5 um longer took 0.8 % for 0.04 ns, and
push-pull n-channel mirrors of 5 um against 4 um added 0.6 %; the supply
row leaves 18 uA.

**The 50 MHz ramp** takes 0.87 ns (ff_hot_high) to 1.23 ns (ss_cold_low) on
the design netlist against 0.75 ns, and 1.26 ns to 1.70 ns after
extraction. On its rising ramp at ss_cold_low the input matrix takes
0.29 ns, the first stage 0.38 ns, the second and third 0.41 ns, the lead
returns 0.24 ns and the push-pull stage takes 0.33 ns (each stage's
differential output crossing its value at the trip point, a transient of
the delay bench's deck on the design netlist, 2026-12-21). On this ramp the
stages leave their linear range within a few hundred picoseconds of the
crossing, so the lead returns less than the 1 ns to 1.3 ns that it returns
on the slow ramps (chain attempts 2 and 3). The matrix and the first stage
alone take 0.67 ns of the 0.75 ns. The matrix is the T-switches' resistance
into the input pair's gates, whose area the offset row sets, and a faster
matrix puts more capacitance on the crystal node, which the loop does not
tolerate (Input matrix). The first stage's share is its resistors' value
times the capacitance on ``d1`` and ``d2``, which the next stage's pair and
the wiring set; halving it at the same gain needs twice its current, about
310 uA more against the 18 uA that the supply row leaves, and the later
stages and the push-pull stage would still need to take less than 0.1 ns
together with the lead. The row stays listed as out of reach with this
figure, and its ``out_of_reach`` record holds this chain's attempts beside
the previous chain's.

Layout
------

``cells/comparator/layout.tcl`` draws the comparator from kusel's
generators, with its rows listed in ``cells/comparator/rows.tcl``, which
the design netlist reads as well. This chain is drawn in the previous
chain's floorplan, a stack of bands, each a line of groups in tap rings of
their own: p+ rings around n-channel groups and the resistors, n+ rings
around p-channel groups. From the bottom up the bands are:

.. list-table::
   :header-rows: 1

   * - Band
     - Groups
   * - tails
     - the first stage's tail under the input pair; the other stages' tails,
       the lead's resistor and capacitors, the push-pull stage's tail and
       the bias diode
   * - stages
     - the input pair (``kusel::diff_pair``, ABBA over BAAB, fingers of 8 um,
       dummies at the row ends); the n-channel devices of stages two to five
       in stage order
   * - loads
     - each stage's two load resistors in a p+ ring above that stage's
       devices, and the push-pull stage's p-channel rows in n+ rings
   * - logic
     - the n-channel devices of the control inverters, decoders and select
       buffers, then their p-channel devices in a band of their own
   * - matrix
     - the T-switches, their pull-ups, the Kelvin and the OFS switches

Every terminal leaves its device on a via 1 in the middle of its diffusion
strap, at a resistor's contact head, or beyond the end of its gate bar, and
is taken to a routing channel above its band: straight up on metal 2 to a
metal 3 track. The loads band sends its terminals down instead, on metal 4
through a via stack, into the channel that it shares with the stages band,
so that every stage net stays in one channel and no metal 2 drop can meet
one coming the other way. Nets share tracks where their spans do not meet
(left-edge assignment). A net that reaches more than one channel, every
port and the nets ``h1``, ``h2``, ``d1`` and ``d2`` get a metal 4 spine
placed halfway between their outermost stubs and moved out in 0.4 um steps
until it clears every other spine and metal 4 drop in the channels that it
spans. Ports are labelled on their spines; ``h1`` and ``h2``, which the
delay bench reads, and ``d1`` and ``d2``, which the centroid check reads,
are labelled there as well. ``kusel::device``, ``kusel::pair_device``,
``kusel::res_device``, ``kusel::group``, ``kusel::band``,
``kusel::channel``, ``kusel::route::place_spines`` and ``kusel::spines`` in
``kusel/route.tcl`` do this, and ``tests/parameters.tcl`` checks their
refusals of bad parameters, drops that come too close on either metal, and
both directions of stub.

``kusel::poly_resistor`` in ``kusel/res.tcl`` draws a straight res_high_po
body of one of the kit's widths (0.35, 0.69, 1.41, 2.85 or 5.73 um) with a
contacted head at each end. Magic extracts the body's length plus 0.16 um,
so the body is drawn 0.16 um shorter than the L that the schematic gives,
and the shortest L is 0.51 um, because a shorter body would be narrower
than the 0.35 um that the kit's rules allow. A group that holds a resistor
keeps it 0.785 um from n+ diffusion and 0.66 um from other poly, the
spacings that Magic's full DRC asks of it; ``tests/parameters.tcl`` refuses
every other width, a length under 0.51 um or off the grid, and an entry
without both ends' nets. In a Magic session that has written GDS or run a
full DRC check before extracting, Magic leaves every res_high_po out of the
netlist; the project's scripts extract first, and signoff's extraction of
the GDS holds all nine resistors.

The later stages and the push-pull rows are drawn with sources on both
outer diffusions, so that a dummy sits on a supply or a tail, never on a
stage output; their schematic devices have two fingers for that. The
switches and the logic have no dummies, because they match nothing and each
dummy is a device in every extracted run.

drc, lvs and pex pass in signoff. The block is 17,812 um^2 (15,247 um^2
before). The extracted netlist holds 376 devices (48 of them shorted
dummies, 9 resistors) and 547 capacitors, 1943 fF of wiring in all. In this
floorplan the chain's nets carry more than the design netlist allows:
52.1 fF on ``d1`` and 44.8 fF on ``d2`` against 30 fF, 21.5 fF to 22.5 fF on
``e1`` and ``e2``, 13.3 fF to 16.5 fF on ``f1`` to ``h2``, 12.5 fF to
15.8 fF on ``pa``, ``pb`` and ``nn``, and 8.9 fF on ``cmp`` against 4 fF.
With the sensitivities of Design netlist the excess comes to about
0.45 ns of step at ss_hot_low, against the 0.49 ns by which the extracted
step trails the design netlist's there. The next layout draws the chain by signal flow to the design
netlist's allowances.

``make check-layout`` runs the guard-ring check on the comparator (198
n-channel devices in p+ rings and 169 p-channel devices in n+ rings) and the
centroid check on ``d1`` and ``d2``, whose devices' gate-area centroids
agree to 0.0000 um; the rows that hold the pair end in dummies. Both checks
read Magic's extraction, and now take a poly resistor's line there as a
device that neither counts (``tests/layout_checks.tcl``).

Three layouts of the previous chain are recorded in ``doc/attempts``
(Comparator layout, attempts 1 to 3): spines to the right of the block,
spines at the stubs with the loads above their stages (the floorplan that
stands), and each stage's loads in a ring beside it in one band.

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
VSS. In the schematic the switch gates cross half the supply 0.78 ns to
0.99 ns after a PH edge when a path turns on and 1.04 ns to 1.23 ns after it
when one turns off at tt, against 0.48 ns to 0.69 ns and 1.26 ns to 1.45 ns
for the single switches, and 0.90 ns to 1.20 ns and 1.33 ns to 1.55 ns at
ss_cold_low, inside the 2.5 ns blanking at 50 MHz. On the extracted
comparator both paths switch later, and at ss_cold_low the path that turns
off is still on when the 2.5 ns blanking ends.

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
the extracted one, then this deck, then the kit's models at the case's
corner, with the res and cap corner that the sign-off corner gives it,
because the loads are poly resistors (``loop::write_comparator_deck`` in
``analysis/loop.tcl``), and the deck's folder gets the ngspice start-up
settings that signoff uses. The control pins follow the loop's drivers, both
Kelvin inputs are the block's VDD, and an added offset is a threshold shift
of the ``+`` input device on top of the kit's own, so that it also holds
during OFS and follows SWAP: a positive offset leaves SWAP low after the
offset phase and a negative one sets it, so the two signs run the two latch
states. The case deck finds that device in the netlist by its nets (gate
``plus``, diffusions ``d1`` and ``tail1``), one instance in the schematic's
and 16 fingers in the extracted one, shifts each in a control block of its
own, and the loop deck voids a run in which any shift did not take.
``tests/loop_lib.tcl`` checks the search and the corner's model files, and
``tests/loop_model.tcl`` runs a short loop with the shift and one whose
device name is lost, which must be reported with no figures. The loop runs
at 1.1 V and Rm 125 ohm at each device corner's process and temperature.
The offsets are added to the comparator's own (-0.01 mV at tt).

``make loop-comparator`` runs both crystals, both ends of the tracked
spread and offsets of 0.1, 1 and 3 mV of each sign at ff_hot_high,
tt_hot_res_high, tt and ss_cold_low, and judges each case against growth of
40 % and period error of 0.5 %. Each cell gives growth and period error.

The figures below are from 2026-12-21: the ff_hot_high cases from a run of
``make loop-comparator``, eight at a time, that was stopped once they had
ended, and the other corners' from runs of the same procedures and decks at
those corners, six at a time, on a machine that ran other simulations beside
them. The 50 MHz cases took 430 s to 700 s each and the 14.318 MHz cases
158 s to 274 s. 81 of the 96 cases keep growth of 40 % and period error of
0.5 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crystal, end
     - +0.1 mV
     - -0.1 mV
     - +1 mV
     - -1 mV
     - +3 mV
     - -3 mV
   * - tt
     - 50 MHz, fast
     - 62.8 %, 0.375 %
     - 62.4 %, 0.355 %
     - 64.3 %, 0.375 %
     - 63.6 %, 0.395 %
     - 66.8 %, 0.340 %
     - 66.1 %, 0.335 %
   * - tt
     - 50 MHz, slow
     - 51.7 %, 0.605 %
     - 51.7 %, 0.605 %
     - 53.9 %, 0.515 %
     - 51.9 %, 0.590 %
     - 57.5 %, 0.505 %
     - 56.6 %, 0.435 %
   * - tt
     - 14.318 MHz, fast
     - 92.3 %, 0.240 %
     - 92.0 %, 0.235 %
     - 93.4 %, 0.227 %
     - 93.3 %, 0.207 %
     - 94.3 %, 0.219 %
     - 94.0 %, 0.252 %
   * - tt
     - 14.318 MHz, slow
     - 86.6 %, 0.341 %
     - 86.2 %, 0.299 %
     - 88.1 %, 0.292 %
     - 87.9 %, 0.273 %
     - 90.7 %, 0.283 %
     - 90.7 %, 0.279 %
   * - ss_cold_low
     - 50 MHz, fast
     - 60.3 %, 0.400 %
     - 60.0 %, 0.400 %
     - 62.1 %, 0.405 %
     - 60.7 %, 0.400 %
     - 64.9 %, 0.345 %
     - 63.8 %, 0.355 %
   * - ss_cold_low
     - 50 MHz, slow
     - 49.8 %, 0.625 %
     - 49.4 %, 0.725 %
     - 51.1 %, 0.630 %
     - 50.3 %, 0.570 %
     - 55.2 %, 0.460 %
     - 53.9 %, 0.490 %
   * - ss_cold_low
     - 14.318 MHz, fast
     - 92.2 %, 0.269 %
     - 91.9 %, 0.242 %
     - 93.3 %, 0.213 %
     - 93.2 %, 0.237 %
     - 94.2 %, 0.233 %
     - 93.9 %, 0.268 %
   * - ss_cold_low
     - 14.318 MHz, slow
     - 86.5 %, 0.318 %
     - 86.1 %, 0.315 %
     - 87.9 %, 0.293 %
     - 87.7 %, 0.328 %
     - 90.5 %, 0.290 %
     - 90.5 %, 0.296 %
   * - ff_hot_high
     - 50 MHz, fast
     - 65.3 %, 0.360 %
     - 65.1 %, 0.350 %
     - 66.6 %, 0.355 %
     - 66.4 %, 0.350 %
     - 68.3 %, 0.350 %
     - 68.1 %, 0.350 %
   * - ff_hot_high
     - 50 MHz, slow
     - 55.3 %, 0.465 %
     - 55.0 %, 0.535 %
     - 57.2 %, 0.455 %
     - 57.0 %, 0.450 %
     - 60.2 %, 0.440 %
     - 59.9 %, 0.365 %
   * - ff_hot_high
     - 14.318 MHz, fast
     - 92.6 %, 0.223 %
     - 92.4 %, 0.263 %
     - 93.8 %, 0.269 %
     - 93.7 %, 0.219 %
     - 93.3 %, 0.282 %
     - 94.6 %, 0.239 %
   * - ff_hot_high
     - 14.318 MHz, slow
     - 87.9 %, 0.290 %
     - 87.8 %, 0.278 %
     - 90.4 %, 0.273 %
     - 90.3 %, 0.308 %
     - 91.9 %, 0.293 %
     - 91.9 %, 0.252 %
   * - tt_hot_res_high
     - 50 MHz, fast
     - 60.2 %, 0.430 %
     - 59.4 %, 0.440 %
     - 61.8 %, 0.365 %
     - 61.0 %, 0.405 %
     - 64.5 %, 0.360 %
     - 63.8 %, 0.375 %
   * - tt_hot_res_high
     - 50 MHz, slow
     - 47.9 %, 0.710 %
     - 47.5 %, 0.710 %
     - 48.0 %, 0.895 %
     - 47.5 %, 0.800 %
     - 54.6 %, 0.445 %
     - 53.7 %, 0.525 %
   * - tt_hot_res_high
     - 14.318 MHz, fast
     - 92.3 %, 0.226 %
     - 92.1 %, 0.227 %
     - 93.4 %, 0.250 %
     - 93.4 %, 0.212 %
     - 94.3 %, 0.223 %
     - 94.5 %, 0.222 %
   * - tt_hot_res_high
     - 14.318 MHz, slow
     - 86.6 %, 0.316 %
     - 86.5 %, 0.309 %
     - 88.1 %, 0.296 %
     - 88.0 %, 0.303 %
     - 90.7 %, 0.326 %
     - 90.7 %, 0.308 %

No case stalls or relaxes. Every miss is the 50 MHz slow end, whose period
error runs 0.505 % to 0.895 % with growth of at least 47.5 %, because the
comparator decides 1.0 ns to 1.23 ns after the crossing on the 50 MHz ramp
at tt, ss_cold_low and tt_hot_res_high (Design netlist) against the 0.75 ns
that the loop keeps its margins with. The 14.318 MHz fast end with 3 mV, which relaxed at
the blanking rate at ff_hot_high and tt_hot_res_high with the previous
chain, keeps 93 % and 0.28 % at ff_hot_high, and the 50 MHz fast end keeps
its margins at every corner, with growth of 59.4 % at least. The two latch states give
growth within 2.0 points and period errors within 0.10 points of each other
at every end, corner and size of offset. With positive offsets, which
the previous chain's run had alone, 41 of 48 cases keep the margins, against
36 of 48 for the previous chain's schematic before its layout.

``tests/loop_comparator.tcl`` runs four of these cases in ``make test``: at
tt, the 50 MHz fast end with 0.1 mV and the 14.318 MHz fast end with 3 mV,
each of both signs. All four keep the margins in the run above. The 50 MHz
slow end, which misses, is left to ``make loop-comparator`` with the other
corners, because a 50 MHz case takes five to ten CPU minutes (Cost).

``make loop-comparator-extracted`` runs the same loop around the extracted
comparator at tt, ss_cold_low and ff_hot_high with 0.1 mV and 3 mV of each
sign. It has not been run on this chain: the chain is drawn in the previous
chain's floorplan, whose extraction runs 0.2 ns to 0.5 ns behind the design
netlist, and the next layout is drawn for it. On the previous chain 9 of its
24 cases kept the margins, against 18 for that chain's schematic.

Earlier attempts
----------------

This chain's attempts are in Chain and in ``doc/attempts`` (Comparator
chain, attempts 1 to 6), and those of the previous chain's speed work in
``doc/attempts`` (50 MHz ramp, schematic attempts 1 to 5). Those below came
before them: the first eight led to the first schematic, the rest to the
second, whose gain chain the input-matrix schematic kept with a narrower
fifth-stage pair and a wider fifth-stage tail (the input matrix's sizes are
in Input matrix). Each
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
one device of the first stage's pair, in the schematic (128 um to 64 um, 16
fingers kept) and in the row tables, where the pair is then drawn as two
plain rows of 16 fingers, 4 um wide for ``Mina`` and 8 um for ``Minb``. Its
[[fault]] entry in ``signoff/injector.toml`` rebuilds the layouts and the
netlists and expects ``spec:offset_3sigma`` to fail. In a run of the fault check (``signoff run
signoff/injector.toml --only faults``, 2026-12-21) it was caught on the
extracted layout: mean plus and minus three sigma of 44.8 mV and 54.4 mV
over the 30 samples at tt, against 6 mV.

Cost
----

``.ci/run`` on a clean clone of the change that names the input matrix's
source (b03d958), with an empty HOME and held to two cores
(``taskset -c 0,1``), took 19 minutes 54 s and 37 CPU minutes on
2026-12-21, with no other run on the machine (412 passed, 0 failed,
5 listed misses). By step: ``make`` took 448 s (14.6 CPU minutes), of which
the signoff run of the injector spent 343 s on its rows on the extracted
comparator at the eight CI corners, with 30 offset samples at tt and 30 at
sf_cold_low, and 75 s on the planted fault; ``make analysis`` took 130 s
(4.3 CPU minutes); ``make test`` took 614 s (18.0 CPU minutes), of which
``tests/loop.tcl`` took 272 s, ``tests/loop_comparator.tcl`` 203 s for its
four cases at tt, two at a time (143 s and 147 s for the 50 MHz cases, 56 s
and 60 s for the 14.318 MHz ones), ``tests/comparator.tcl`` 60 s and
``tests/design_netlist.tcl`` 4 s. The other loop cases are left to ``make
loop-comparator`` (96 cases), which no CI step runs, to keep ``.ci/run``
within 45 minutes on two cores. Two later runs under the same conditions,
on clean clones of 24015a9 and df0e4c5, which change only documents, took
24 minutes 29 s (45 CPU minutes) and 29 minutes 15 s (53 CPU minutes) on
the same day, so the machine's spread between runs of the same work reached
a half; runs slow further when other simulations share the cores.
