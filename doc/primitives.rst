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

MOS finger row
--------------

``kusel::mos_row`` draws ``-nf`` fingers on one strip of diffusion with a dummy
finger at each end. Every source and drain region is contacted over its full
width and strapped in metal 1. The gates of one net are joined by a contacted
poly bar above the row, and those of a second net by a bar below it. Each dummy
is shorted to the outer diffusion through a poly pad, so that LVS drops it. A
p-channel row is drawn inside its own n-well, and its well tie is left to the
caller (an n+ guard ring).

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
     - gate net of each finger, at most two nets
   * - ``-sd``
     - ``S D S ...``
     - net of each diffusion region, ``-nf`` + 1 names
   * - ``-x``, ``-y``
     - 0
     - lower left corner of the diffusion

The result holds ``straps`` (net and metal 1 box of every region), ``bars``
(metal 1 box of each gate bar), ``fingers`` (gate net and x span of each active
finger), ``diff`` and ``bbox``.

Common-centroid differential pair
---------------------------------

``kusel::diff_pair`` draws a pair as two rows, ABBA above BAAB, from two calls
of ``kusel::mos_row``. Each letter is a unit of ``-nf`` fingers that share
their drains, and every unit shares the one source ``s``, so each device has
``8 * nf`` fingers. The gate centroids of A and B coincide in both x and y.
Three metal 2 rails run over each row (``s``, ``da`` and ``db``), and metal 3
columns on the right join the rails of the two rows. The source rails are
doubled in metal 3 to keep the drop along the rows small. The gate ``ga`` comes out
on a metal 1 column on the left and ``gb`` on a metal 1 strap on the right.

The options are those of the row (``-type``, ``-w``, ``-l``, ``-x``, ``-y``)
with ``-nf``, the fingers of one unit, which must be even. The width must be at
least 2.7 um, because the three rails lie over the diffusion. The result holds
``pins`` (boxes of ``ga``, ``gb``, ``da``, ``db`` and ``s``), ``rows`` and
``bbox``.

Guard ring
----------

``kusel::guard_ring`` draws a closed ring of contacted tap around a box, a
``-clearance`` away from it, with metal 1 over the whole ring. A ``ptap`` ring
is p+ in the substrate. An ``ntap`` ring is n+ and also places an n-well over
itself and everything inside it. The clearance must be at least the 0.27 um
diffusion to tap spacing. The result holds ``pin``, a metal 1 box on the ring,
and ``bbox``.

Pair test cell
--------------

``cc_pair_tc`` holds the pair at the size of the comparator's input pair inside
a p+ guard ring. Each device is 16 fingers of 4 um by 2 um (``-w 4 -l 2 -nf
4``), 128 um² of gate. The ports are labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``d1``, ``d2``
     - drains of devices 1 and 2 (metal 3)
   * - ``g1``, ``g2``
     - gates (metal 1)
   * - ``s``
     - common source (metal 3)
   * - ``vss``
     - substrate, through the guard ring (metal 1)

The bench ``benches/pair.sp`` runs on the extracted cell. Both gates sit at
VDD and both drains 0.3 V below it, as in the comparator, with 20 uA in the
tail. A servo in the testbench drives the gate difference until the drain
currents are equal, in one operating point. ``offset_mv`` is the voltage in
series with ``g1`` that models the mismatch, so a positive value means that
device 1 needs more gate voltage than device 2. The servo is tested on a plain
netlist with 1 mV planted in series with ``g1`` of each sign, which it reads
within 0.05 mV (``make test``).

These are the figures of ``make`` (``signoff run signoff/primitives.toml``
with its default seeds) on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - offset without mismatch, tt, ss_cold_low, ff_hot_high
     - within ±0.05 mV
     - 1.1e-5 to 1.3e-5 mV
   * - offset, 1 sigma of 30 samples at tt
     - 1.5 mV or less
     - 0.72 mV
   * - cell area
     - none
     - 643 um²
   * - wiring capacitance
     - none
     - 105 fF

The spread agrees with the PDK's mismatch model. Its threshold coefficient for
nfet_01v8_lvt is 5.456 mV um, which gives 1.414 × 5.456 / √128 = 0.68 mV for
this gate area, and a sigma taken from 30 samples is only good to about 13 %.

Guard-ring test cell
--------------------

``guard_ring_tc`` holds a p-channel pair, drawn by ``kusel::diff_pair -type
pfetlvt -w 5 -l 2 -nf 2``, in an n-well inside an n+ ring, with a p+ ring
outside. Each device is 8 fingers of 5 um by 2 um, 80 um² of gate. The ports
are those of ``cc_pair_tc`` with ``vnw`` (the n+ ring and the well) added.

The bench ``benches/ring.sp`` measures the pair as the n-channel pair is
measured, mirrored to the other rail: both gates at VSS, both drains 0.3 V
above it, 20 uA from VDD into the source and the well at VDD. ``offset_mv`` has
the same sense as for the n-channel pair, and the servo test plants 1 mV of
each sign in this bench too.

A single ABBA row was tried first. Its extracted systematic offset was
-0.035 mV, because the source region at each end of the row feeds one finger
where the inner ones feed two, and the end units all belong to one device. The
two mirrored rows put the end units of row 1 in device A and those of row 2 in
device B, which cancels this.

These are the figures of ``make`` (``signoff run signoff/primitives.toml``
with its default seeds) on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - offset without mismatch, tt, ss_cold_low, ff_hot_high
     - within ±0.05 mV
     - -4.6e-5 to -8.3e-6 mV
   * - offset, 1 sigma of 30 samples at tt
     - 3 mV or less
     - 1.64 mV
   * - cell area
     - none
     - 588 um²
   * - wiring capacitance
     - none
     - 132 fF

The kit's threshold coefficient for pfet_01v8_lvt is 10.89 mV um, which gives
1.414 × 10.89 / √80 = 1.72 mV for this gate area.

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

``make check-layout`` runs both checks on ``cc_pair_tc`` and ``guard_ring_tc``
and exits non-zero on any problem. ``make test`` runs it first. The tests of
the checks draw small layouts (``tests/cases/check_layouts.tcl``): a ring with
a gap of one contact pitch (0.34 um), a device in the wrong kind of ring, a row
with no ring, pairs whose centroids differ by 0.0125 um and 0.0075 um in each
direction and each order, a row whose end dummy is not shorted, and garbled or
missing files.

The fault ``tests/faults/deleted_ring_segment.patch`` erases one contact pitch
of the n+ ring of ``guard_ring_tc``. signoff plants it in a copy of the project
and requires ``make check-layout`` to fail with ``gap in the n+ ring``.
