Layout primitives
=================

kusel draws its transistors itself. Each procedure paints into the current
Magic edit cell, in um, and returns a dictionary of the boxes that you route
to. Every rule that the generators use is kept in ``kusel/rules.tcl``. A
parameter that breaks a rule stops the procedure with an error that names the
parameter, before anything is painted.

You load the package inside Magic, started with the PDK's ``sky130A.magicrc``::

    lappend auto_path /path/to/kusel/kusel
    package require kusel

The four matched primitives are built on one row generator and share one way
of routing. Three metal 2 rails (two for the switch array) run over the
diffusion of each row, with as many via cuts to each source or drain strap as
the rail's height takes. Metal 3 columns to the right of the rows join the
rails of one net. The source rails are doubled in metal 3 to keep the drop
along a row small.

MOS finger row
--------------

``kusel::mos_row`` draws ``-nf`` fingers on one strip of diffusion with a dummy
finger at each end. Every source and drain region is contacted over its full
width and strapped in metal 1. Each dummy is shorted to the outer diffusion
through a poly pad, so that LVS drops it. A p-channel row is drawn inside its
own n-well, and its well tie is left to the caller (an n+ guard ring).

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-type``
     - ``nfetlvt``
     - ``nfetlvt`` or ``pfetlvt``
   * - ``-w``
     - 1
     - finger width in um, 0.42 or more
   * - ``-l``
     - 0.35
     - gate length in um, 0.35 or more
   * - ``-nf``
     - 2
     - active fingers, dummies not counted
   * - ``-gates``
     - all ``G``
     - gate net of each finger
   * - ``-sd``
     - ``S D S ...``
     - net of each diffusion region, ``-nf`` + 1 names
   * - ``-gate_straps``
     - ``bars``
     - ``bars`` joins the gates of the first net with a contacted poly bar
       above the row and those of a second net with a bar below, so at most
       two nets. ``pads`` gives every finger its own contacted pad above the
       row, for any number of nets.
   * - ``-dummies``
     - 1
     - 0 draws the row without its end dummies, for units drawn as islands
   * - ``-x``, ``-y``
     - 0
     - lower left corner of the diffusion

The result holds ``straps`` (net and metal 1 box of every region), ``bars``
(metal 1 box of each gate bar), ``pads`` (gate net and metal 1 box of each
pad), ``fingers`` (gate net and x span of each active finger), ``diff`` and
``bbox``.

Common-centroid differential pair
---------------------------------

``kusel::diff_pair`` draws a pair as two rows, ABBA above BAAB. Each letter is
a unit of ``-nf`` fingers that share their drains, and every unit shares the
one source ``s``, so each device has ``8 * nf`` fingers. The gate centroids of
A and B coincide in both x and y. The gate ``ga`` comes out on a metal 1
column on the left and ``gb`` on a metal 1 strap on the right. The rails carry
``s``, ``da`` and ``db``.

The options are those of the row (``-type``, ``-w``, ``-l``, ``-x``, ``-y``)
with ``-nf``, the fingers of one unit, which must be even. The width must be at
least 2.7 um, because the three rails lie over the diffusion.

A single ABBA row was tried first for the p-channel pair. In a signoff run
during design its extracted systematic offset was -0.035 mV, because the source region at each end of the
row feeds one finger where the inner ones feed two, and the end units all
belong to one device. The two mirrored rows put the end units of row 1 in
device A and those of row 2 in device B, which cancels this.

Current mirror
--------------

``kusel::mirror`` draws a 1:N mirror in one row: the two units of the diode
device in the middle and N output units on each side, so that the centroids
coincide. The options are those of the pair, with ``-ratio`` N from 1 to 8.
The gate bar is tied to the ``din`` column through a metal 2 pad. The rails
carry ``s``, ``dout`` and ``din``.

Binary-weighted switch array
----------------------------

``kusel::switch_array`` draws 31 equal p-channel units in one row, grouped 1,
2, 4, 8 and 16 on the gates ``b0`` to ``b4``, with a dummy unit at each end.
The unit of ``b0`` takes the middle slot, and every other bit takes pairs of
slots placed symmetrically about it and spread along the row, so every bit
has its centroid in the middle. Every unit has its source on ``s`` and its
drain on ``d``.

Each unit is an island of diffusion of its own. With shared diffusion the
extracted contact network of a region is common to the two units beside it,
so code 31 loads it twice as hard as code 1. A first layout with shared
diffusion and units of 4 um by 0.5 um had a ratio error of 4.3 % at tt in a
``signoff sim`` run during design. With islands the final array has 0.39 %.

The source column is on the right, and the drain pin sits at the left end of
the doubled drain rail. The Kelvin tap ``ks`` is a metal 3 line on the source
net that leaves the middle of the source rail and carries no current, so the
voltage it reads excludes the drop in the source rail. The bit buses run in
metal 2 above the row with their pins on the left. The options are ``-w`` and
``-l`` of one unit, ``-x`` and ``-y``. The width must be at least 1.9 um for
the two rails.

Guard ring
----------

``kusel::guard_ring`` draws a closed ring of contacted tap around a box, a
``-clearance`` away from it, with metal 1 over the whole ring. A ``ptap`` ring
is p+ in the substrate. An ``ntap`` ring is n+ and also places an n-well over
itself and everything inside it. The clearance must be at least the 0.27 um
diffusion to tap spacing. The result holds ``pin``, a metal 1 box on the ring,
and ``bbox``.

Test cells and benches
----------------------

Each test cell places one primitive inside a guard ring and labels its ports
in the top cell. Every bench runs on the extracted cell, with the parasitics
of ``rc`` extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - ``cc_pair_tc``
     - n-channel pair at the comparator's input size, 16 fingers of 8 um by
       1 um per device (128 um² of gate), in a p+ ring
     - ``d1 d2 g1 g2 s vss``
   * - ``guard_ring_tc``
     - p-channel pair, 8 fingers of 5 um by 2 um per device (80 um²), in an
       n+ ring and n-well, with a p+ ring outside
     - ``d1 d2 g1 g2 s vnw vss``
   * - ``mirror_tc``
     - 1:1 n-channel mirror at the size of the comparator's bias, 8 fingers
       of 3 um by 8 um per device, in a p+ ring
     - ``din dout s vss``
   * - ``switch_array_tc``
     - switch array with units of 5.8 um by 0.7 um, and a p-channel pass
       switch from the Kelvin tap to the pin ``ks`` with its gate on ``kg``,
       in an n+ ring and n-well, with a p+ ring outside
     - ``d s ks kg b0 b1 b2 b3 b4 vnw vss``

``benches/pair.sp`` holds both gates of ``cc_pair_tc`` at VDD and both drains
0.3 V below it, as in the comparator, with 20 uA in the tail. A servo in the
testbench drives the gate difference until the drain currents are equal, in
one operating point. ``offset_mv`` is the voltage in series with ``g1`` that
models the mismatch, so a positive value means that device 1 needs more gate
voltage than device 2. ``benches/ring.sp`` measures the p-channel pair of
``guard_ring_tc`` the same way, mirrored to the other rail (gates at VSS,
drains 0.3 V above it, well at VDD).

``benches/mirror.sp`` feeds 10 uA into ``din`` and holds ``dout`` at the
voltage of ``din``. ``error_pct`` is the output current's error against the
input current.

``benches/array.sp`` forces the source at VDD and holds the drain 10 mV below
it. A DC sweep of the code turns on the units of each bit, and each
conductance is the drain current over the drop from ``ks`` to the drain pin.
``ratio_err_pct`` is the largest error of the codes 1, 2, 4, 8 and 16 against
the code times the mean unit of code 31, and ``unit_err_pct`` is the signed
error of code 1. The Kelvin pass switch is on and carries no current.

The Kelvin tap reaches its pin through a pass switch rather than a metal
resistor, because Magic's resistance extraction (8.3.629) stops with a
segmentation fault on a cell with MOS devices and a metal resistor (tried on
metal 1 to metal 4). The injector connects the tap to its input matrix, which is built from
such pass switches.

Results
-------

These are the figures of ``make`` (``signoff run signoff/primitives.toml``
with its default seeds) on 2026-12-21, after the pair test cell followed the
comparator's pair from 64 um by 2 um to 128 um by 1 um. The primitive set signs off with SIGNOFF
PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - pair offset without mismatch (tt, ss_cold_low, ff_hot_high)
     - within ±0.05 mV
     - 1.6e-5 to 2.1e-5 mV
   * - pair offset, 1 sigma of 30 samples at tt
     - 1.5 mV or less
     - 0.67 mV
   * - ring pair offset without mismatch
     - within ±0.05 mV
     - -4.6e-5 to -8.3e-6 mV
   * - ring pair offset, 1 sigma
     - 3 mV or less
     - 1.64 mV
   * - mirror error without mismatch
     - within ±0.2 %
     - 0.027 to 0.035 %
   * - mirror error, 1 sigma
     - 1 % or less
     - 0.67 %
   * - array ratio error
     - 2 % or less
     - 0.28 % (ss_cold_low) to 1.48 % (ff_hot_high)
   * - array unit error, 1 sigma
     - 1.5 % or less
     - 0.58 %

The array's ratio error is largest at ff_hot_high because the 30 units that
are off leak at 85 C, in parallel with the one unit of code 1. An earlier
layout with units 0.5 um long missed this row there, with 3.1 % in a signoff
run during design. A longer unit leaks less for the same on-resistance, which
is why the unit is 0.7 um long.

The spreads agree with the PDK's mismatch model. Its threshold coefficients
are 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, which
give 1.414 × 5.456 / √128 = 0.68 mV for the n-channel pair and
1.414 × 10.89 / √80 = 1.72 mV for the p-channel pair. A sigma taken from 30
samples is only good to about 13 %.

The array's conductances at the three corners, from ``signoff sim
signoff/primitives.toml array --samples 0`` on the same layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 1
     - Code 31
   * - tt
     - 2524 ohm
     - 81.7 ohm
   * - ss_cold_low
     - 3418 ohm
     - 110.6 ohm
   * - ff_hot_high
     - 2145 ohm
     - 70.2 ohm

The test ``tests/array_hand.tcl`` compares code 31 at tt with a hand figure,
the on-resistance of a 1 um wide device from a plain ngspice run divided by 31
units of 5.8 um. The hand figure is 86.7 ohm against 81.7 ohm extracted, a
ratio of 0.94. It lies above the extracted one, although the extracted array
adds its wiring, because a 1 um device has a higher resistance per um than a
5.8 um one. The test fails beyond ±25 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - ``cc_pair_tc``
     - 641 um²
     - 100 fF
   * - ``guard_ring_tc``
     - 588 um²
     - 132 fF
   * - ``mirror_tc``
     - 966 um²
     - 126 fF
   * - ``switch_array_tc``
     - 1255 um²
     - 300 fF

Layout checks
-------------

Extraction sees neither a guard ring nor a common centroid, so two checks in
``kusel/check.tcl`` read them from the built layout. Each flattens the cell
into ``build/check``, extracts it with Magic, and reads the devices from the
``.ext`` file and the rectangles from the flat ``.mag`` file. A file that is
missing or cannot be read stops the check with an error.

``kusel::check_guard_ring CELL`` requires a closed ring of contacted tap
around every device: p+ around n-channel devices and n+ around p-channel ones.
Tap counts as contacted within 0.5 um of a tap contact. Where a device can be
reached from outside the cell without crossing such tap, the check prints the
gap, for example::

    gap in the n+ ring near (-2.070, -0.860) um: 20 devices are not enclosed

``kusel::check_centroid CELL NET_A NET_B`` finds the devices with a diffusion
on each net, weights each by its gate area, and requires the two centroids to
agree within 0.01 um in x and in y. Devices whose diffusions are all on one net
are dummies, and every row of gates must begin and end with one.

``make check-layout`` runs the guard-ring check on every test cell and the
centroid check on ``cc_pair_tc``, ``guard_ring_tc`` and ``mirror_tc``, and
exits non-zero on any problem. ``make test`` runs it first. The tests of the
checks draw small layouts (``tests/cases/check_layouts.tcl``): a ring with a
gap of one contact pitch (0.34 um), a device in the wrong kind of ring, a row
with no ring, pairs whose centroids differ by 0.0125 um and 0.0075 um in each
direction and each order, a row whose end dummy is not shorted, and garbled or
missing files.

The fault ``tests/faults/deleted_ring_segment.patch`` erases one contact pitch
of the n+ ring of ``guard_ring_tc``. signoff plants it in a copy of the project
and requires ``make check-layout`` to fail with ``gap in the n+ ring``.

Tests of the benches
--------------------

``tests/benches.tcl`` runs each bench on a plain netlist with a planted error
(``tests/cases/*_planted.spice``) and requires the bench to read it back:
1 mV in series with ``g1`` of each sign in both pair benches (within 0.05 mV),
1 % of each sign in the mirror's output (within 0.05 %), and bit errors whose
worst lies at a low bit and then at a high bit in the array (within 0.1 %).
A pair bench with its print removed must give no figure.
