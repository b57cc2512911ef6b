Hand analysis
=============

The injector drives the crystal from an H-bridge and toggles the bridge at
each zero crossing of the motional current, which the comparator finds from
the voltage across the sense switch that is on (the reference paper on
self-timed energy injection, section II). This analysis sets the sense codes,
the loop-delay budget, the comparator's targets and the decoupling before any
of them is drawn. It is code: ``make analysis`` runs ``analysis/injection.tcl``,
which prints every hand table below and writes them to
``build/analysis/report.txt`` with the plot ``build/analysis/allowed_offset.svg``,
and ``analysis/tracking.tcl``, which writes ``build/analysis/tracking.txt``.
``make loop-study`` runs the behavioural loop over the candidates of the loop
architecture and writes ``build/loop_study/report.txt``. Every figure on this
page comes from one of these commands, run on 2026-12-19 or 2026-12-20 as the
text says, unless the text names another run.

Crystals
--------

Each crystal is a motional Lm, Cm and Rm with its shunt capacitance Cp. Ctot
is the total capacitance on a crystal node that the sense switch charges. Cm
follows from the series resonance.

.. list-table::
   :header-rows: 1

   * - Crystal
     - Lm
     - Cm
     - Cp
     - Ctot
     - Im(0) at 1.1 / 1.2 / 1.3 V
   * - 50 MHz
     - 1.180 mH
     - 8.587 fF
     - 5 pF
     - 7 pF
     - 2.97 / 3.24 / 3.51 uA
   * - 14.318 MHz
     - 9.076 mH
     - 13.614 fF
     - 4 pF
     - 6 pF
     - 1.35 / 1.47 / 1.59 uA

The kick-start note prints C1 as 13.613 pF for its 14.318 MHz crystal. With
its Lm of 9.076 mH that resonates at 0.453 MHz, so Cm is computed from the
resonance instead. Im(0) = VDD sqrt(Cm / Lm) is the motional current after the
single kick.

A square wave of amplitude VDD across the motional branch at its resonance
raises the motional current as A t / (2 Lm), with A = 4 VDD / pi, less the
loss in Rm. After 3.4 us at 1.2 V this is 2201 uA at 50 MHz without loss and
2014 uA with Rm = 125 ohm. The growth rows of the specification are taken
against the lossless figure.

Switch spread
-------------

The sense switch's resistance over the CI corners comes from a plain ngspice
run of one array unit (5.8 um by 0.7 um pfet_01v8_lvt, gate at VSS, 10 mV
drop) at each corner of ``signoff/injector.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit
     - Against tt
   * - tt
     - 2441 ohm
     - x1.000
   * - ss_cold_low
     - 3335 ohm
     - x1.366
   * - ss_hot_low
     - 3471 ohm
     - x1.422
   * - ff_hot_high
     - 2084 ohm
     - x0.854
   * - sf_cold_low
     - 3771 ohm
     - x1.545
   * - fs_cold_low
     - 2283 ohm
     - x0.935

The spread is x0.854 to x1.545, wider than the x0.87 to x1.44 that the design
review assumed. No code held the behavioural loop over it (see Loop
architecture), so the sense array tracks a poly reference instead.

Tracking array
--------------

In the tracking array the drivers of the sense switch pull each unit's gate
down to a gate-low level instead of to VSS. A replica loop sets that level so
that one unit's on-resistance stays a fixed multiple of a poly reference
resistor, and the array's spread then becomes that of the resistor. Every
figure in this section comes from ``tclsh analysis/tracking.tcl``, run on
2026-12-20, which prints the tables, writes them to
``build/analysis/tracking.txt`` and keeps its plain ngspice decks in
``build/analysis/tracking/``. You can rerun it from the repository root in
about three minutes.

The reference is a sky130_fd_pr__res_high_po of W = 1.41 um and L = 40 um,
about 9.5 kohm or four units. The width is one of the kit's own widths for
this resistor, and at it the poly bias of the ss and ff corners moves the
resistance by under 1 %.

.. list-table::
   :header-rows: 1

   * - Res corner (section)
     - -40 C
     - 27 C
     - 85 C
   * - low (ll)
     - 7868 ohm, x0.829
     - 8094 ohm, x0.853
     - 8359 ohm, x0.881
   * - nominal (tt)
     - 9226 ohm, x0.972
     - 9490 ohm, x1.000
     - 9801 ohm, x1.033
   * - high (hh)
     - 10500 ohm, x1.106
     - 10801 ohm, x1.138
     - 11155 ohm, x1.175

Over this grid the reference spreads x0.829 to x1.175 of tt at 27 C. The
loop's test cases run at these two ends, and the candidates of the loop
study ran at x0.83 and x1.17, rounded from a first measurement. At the CI
corners
the script loads the models as signoff composes them, with the process
section's res and cap files swapped for the corner's own. The ss and ff
sections carry a poly bias that the ll and hh sections do not, so the
resistor differs from the ll/tt/hh figure by 0.8 % at those corners.

.. list-table::
   :header-rows: 1

   * - CI corner
     - Res
     - Reference
     - ll/tt/hh section
   * - tt
     - nominal
     - x1.000
     - x1.000
   * - ss_cold_low
     - high
     - x1.098
     - x1.106
   * - ss_hot_low
     - high
     - x1.166
     - x1.175
   * - ff_hot_high
     - low
     - x0.888
     - x0.881
   * - sf_cold_low
     - nominal
     - x0.972
     - x0.972
   * - fs_cold_low
     - nominal
     - x0.972
     - x0.972

Over the CI corners the reference spreads x0.888 to x1.166.

Unit with its gate at VSS
~~~~~~~~~~~~~~~~~~~~~~~~~

The present unit (5.8 um by 0.7 um pfet_01v8_lvt, gate at VSS, 10 mV drop)
is taken against tt at 1.2 V and 27 C, 2441 ohm. This is the tt CI corner,
which ``analysis/injection.tcl`` also takes, so its spread of x0.854 to
x1.545 over the CI corners is reproduced. Over the full grid the unit spreads
x0.650 (fs, -40 C, 1.3 V) to x1.545 (sf, -40 C, 1.1 V).

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C, 1.1 V
     - -40 C, 1.3 V
     - 85 C, 1.1 V
     - 85 C, 1.3 V
   * - tt
     - x1.126
     - x0.747
     - x1.258
     - x0.931
   * - ss
     - x1.366
     - x0.862
     - x1.422
     - x1.033
   * - ff
     - x0.974
     - x0.667
     - x1.137
     - x0.854
   * - sf
     - x1.545
     - x0.930
     - x1.506
     - x1.077
   * - fs
     - x0.935
     - x0.650
     - x1.114
     - x0.841

Unit width
~~~~~~~~~~

The loop can only raise the gate, so the unit must reach its target with
its gate at VSS at the weakest point. The target is the design's 2500 ohm
times the reference's ratio at the point. At the CI corners the res corner is
the corner's own. On the full grid every point is paired with res low at its
temperature, which gives the lowest target.

.. list-table::
   :header-rows: 1

   * - Set of points
     - Width scale needed
     - Point that sets it
   * - CI corners
     - x1.551
     - sf_cold_low (target 2430 ohm, unit 3771 ohm)
   * - full grid
     - x1.819
     - sf, -40 C, 1.1 V, res low (target 2073 ohm, unit 3771 ohm)

The upsized unit is W = 10.56 um (x1.821, rounded up to 10 nm). With its
gate at VSS it is at most x0.981 of its target, at the point that sets the
width, because its resistance falls as W to the power -1.03 there. A unit of
10.37 um would meet that target exactly.

Gate-low level
~~~~~~~~~~~~~~

At each CI corner the gate of the upsized unit is swept in 1 mV steps from
-0.3 V to VDD, the level at which the unit equals its target is found by
bisection between VSS and VDD, and a second run at that level confirms the
resistance to within 0.1 %. The overdrive is VDD minus the level minus the
vth that the model prints at that bias.

.. list-table::
   :header-rows: 1

   * - CI corner
     - Target
     - Gate level
     - vth
     - Overdrive
   * - tt
     - 2500 ohm
     - 287.8 mV
     - 458.8 mV
     - 453.4 mV
   * - ss_cold_low
     - 2745 ohm
     - 121.5 mV
     - 684.9 mV
     - 293.7 mV
   * - ss_hot_low
     - 2916 ohm
     - 193.3 mV
     - 441.6 mV
     - 465.1 mV
   * - ff_hot_high
     - 2219 ohm
     - 406.3 mV
     - 249.5 mV
     - 644.2 mV
   * - sf_cold_low
     - 2430 ohm
     - 49.1 mV
     - 746.5 mV
     - 304.5 mV
   * - fs_cold_low
     - 2430 ohm
     - 259.6 mV
     - 426.2 mV
     - 414.2 mV

No CI corner needs a level below VSS, and the least overdrive is 293.7 mV at
ss_cold_low, above the 150 mV under which the unit's resistance would depend
strongly on its drain voltage. The levels on the full grid were not computed.

Gate-drive energy
~~~~~~~~~~~~~~~~~

Each switching of a unit costs C_gate VDD (VDD - gate level), with C_gate the
model's cgg at the on bias. The present unit swings its gate to VSS.

.. list-table::
   :header-rows: 1

   * - CI corner
     - Present unit
     - Upsized unit
     - Ratio
   * - tt
     - 45.13 fJ
     - 59.20 fJ
     - x1.312
   * - ss_cold_low
     - 36.67 fJ
     - 54.52 fJ
     - x1.487
   * - ss_hot_low
     - 37.14 fJ
     - 52.71 fJ
     - x1.419
   * - ff_hot_high
     - 53.53 fJ
     - 64.66 fJ
     - x1.208
   * - sf_cold_low
     - 35.64 fJ
     - 59.24 fJ
     - x1.662
   * - fs_cold_low
     - 38.20 fJ
     - 50.88 fJ
     - x1.332

The switch-gate term of the energy budget grows by x1.208 to x1.662. The
figures leave out the replica loop's own current and any error of the loop
itself, such as the mismatch between the replica and the array.

Maximum switch resistance
-------------------------

Equation (5) of the reference paper requires the switch current to have
crossed zero by 3T/4 minus the loop delay, so that the bridge toggles less
than a quarter period after the motional current reverses. It is solved by
bisection for the largest switch resistance Rmax, on the kick (a charging step
of VDD and Im(0)).

The paper prints the phase of the switch current as atan(1 / (w Rsw Ctot)),
which is the complement of the lag of the RC filter in its own one-switch
model, and it takes the sinusoid at 3T/4 while it takes the charging term at
3T/4 minus the delay. The design uses the physical form, with the lag
atan(w Rsw Ctot) and both terms at 3T/4 minus the delay. An ngspice run of the
one-switch model at the physical Rmax for 1 ns of delay crosses zero at
14.000 ns against the 14.000 ns that 3T/4 minus 1 ns gives. At the printed
form's Rmax it crosses at 13.602 ns (``tests/analysis_sims.tcl``).

.. list-table::
   :header-rows: 1

   * - Delay
     - 50 MHz printed
     - 50 MHz physical
     - 14.318 MHz printed
     - 14.318 MHz physical
   * - 0 ns
     - 265.4 ohm
     - 285.7 ohm
     - 1193.5 ohm
     - 1274.5 ohm
   * - 0.5 ns
     - 254.6 ohm
     - 271.3 ohm
     - 1179.4 ohm
     - 1255.5 ohm
   * - 1 ns
     - 243.8 ohm
     - 256.2 ohm
     - 1165.3 ohm
     - 1236.2 ohm
   * - 1.5 ns
     - 233.1 ohm
     - 240.6 ohm
     - 1151.2 ohm
     - 1216.7 ohm
   * - 2 ns
     - 222.5 ohm
     - 224.2 ohm
     - 1137.1 ohm
     - 1196.9 ohm
   * - 2.5 ns
     - 211.9 ohm
     - 206.9 ohm
     - 1123.1 ohm
     - 1176.9 ohm
   * - 3 ns
     - 201.4 ohm
     - 188.0 ohm
     - 1109.1 ohm
     - 1156.7 ohm

Rmax does not depend on VDD, because both terms of equation (5) scale with it.
The reference paper puts Rmax in the order of 1 kohm for typical crystals with
negligible delay. The 14.318 MHz crystal is of that order, while the 50 MHz
crystal, with its larger Ctot and shorter period, is four times lower. This is
a comparison, not a pass mark.

Allowed offset
--------------

The comparator's threshold is held below VDD, so an offset makes the decision
early. Equation (6) requires that the decision still comes after T/4, which
gives the allowed offset as Rsw times the switch current at T/4. The plot shows
it at 1.1 V, where Im(0) is smallest, with the design offset (3 mV, three times
the comparator's design target of 1 mV at 1 sigma) and the specification's
6 mV as dashed lines.

.. figure:: figures/allowed_offset.svg

   Allowed offset against switch resistance, with Rmax at 0, 1 and 2 ns of
   loop delay (``make analysis``, committed copy of
   ``build/analysis/allowed_offset.svg``).

Loop phase and delay budget
---------------------------

The loop phase is the RC lag of the sense switch plus the loop delay,
theta = atan(w Rsw Ctot) + w (Tcomp + Tctrl + Tnonoverlap + Trecycle + Tdrv).
The growth per cycle scales as cos(theta), and the injection pulls the period
by tan(theta) / (w t). This formula understates the worst single period of the
behavioural loop by about 2.4 (design review, finding 12), so the loop itself
sets the budgets and the formula is kept only to compare codes.

.. list-table::
   :header-rows: 1

   * - Part of the loop delay
     - Budget
   * - comparator at the loop's overdrive
     - 0.5 ns
   * - control (CMP edge to PH edge)
     - 0.2 ns
   * - non-overlap
     - 0.1 ns
   * - recycling (XA shorted to XB inside the break)
     - 0.4 ns
   * - drivers
     - 0.2 ns
   * - total
     - 1.4 ns

The recycling time lengthens the break, but it also precharges the node that
goes high, so the loop with it runs at a smaller phase than the one without
(Recycling below).

Code window
-----------

The array's unit is 2500 ohm at tt, so code n gives 2500 / n ohm. A start
code must allow the design offset at the low end of the tracked spread on the
kick (equation (6) at 1.1 V) and keep Rmax at the high end (equation (5) with
the 1.4 ns budget). The kick starts from the quench's 0.6 V below VDD rather
than from a full VDD step. A run code must keep the period pull within 0.5 %
at the high end and allow the specification's 6 mV at the low end, once the
current has grown. The run code proposed is the lowest resistance whose count
of decisions, with half again for margin, still steps before 0.7 us.

.. list-table::
   :header-rows: 1

   * - Window at 1.1 V, x0.829 to x1.175
     - 50 MHz
     - 14.318 MHz
   * - start, 3 mV
     - 159 to 225 ohm, codes 12 to 15
     - 633 to 1142 ohm, code 3
   * - start, 6 mV
     - 184 to 225 ohm, codes 12 to 13
     - 741 to 1142 ohm, code 3
   * - run after 0.7 us, 3 mV
     - codes 11 to 31
     - codes 6 to 31
   * - run after 0.7 us, 6 mV
     - codes 11 to 31
     - codes 6 to 15

The analysis proposes start code 13 and run code 31 after 40 decisions at
50 MHz, and start code 3 and run code 9 after 18 decisions at 14.318 MHz.
These windows take neither the RC tail of the later flips nor the
recycling into account, and the loop has overruled them before, so the
behavioural loop sets the codes (Loop architecture). Its choices, 12 and 31
after 40 decisions and 3 and 22 after 24 decisions, lie inside these start
windows. Equation (6) admits 6 mV at both start codes, yet the loop relaxes
at 14.318 MHz past 3 mV (design review, finding 17), so these windows are
no evidence of offset tolerance.

Behavioural loop
----------------

``benches/model/loop_ideal.sp`` closes the loop around the crystal models of
``benches/lib/crystals.lib`` (2 nH and 1 pF on each pin, and the supply
network) with ideal switches, an ideal comparator and the XSPICE control of
``benches/lib/inj_ctrl.cir``. It prints ``growth_pct``, ``period_err_pct`` and
``energy_nj`` as the start benches will, and the slope across the sense switch
where it crosses the decision threshold at the kick and first after 1 us
(``ramp_kick_mv_ns``, ``ramp_1us_mv_ns``). Its parameters are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``spread``
     - unit resistance against its nominal 2500 ohm
   * - ``offset``, ``lead``
     - the comparator's offset, and a designed-in shift of the reference
       below the Kelvin VDD
   * - ``comparator``
     - 1 for a fixed delay ``tcomp`` after an ideal threshold, 2 for two
       limiting stages (gain 20, swing 0.3 V, poles at 100 MHz and 200 MHz
       times ``bandwidth``) and 0.2 ns for the inverter chain
   * - ``kick_extra``
     - extra delay of the first decision only
   * - ``trecycle``, ``rrecycle``
     - time and resistance of the XA to XB short inside the break
   * - ``tquench``, ``quench_residual``
     - width of the quench pulse at the rise of EN, an ideal pull-up that
       stops 0.6 V below VDD (0 turns it off)
   * - ``start_code``, ``mid_code``, ``run_code``, ``count``, ``run_count``,
       ``blank``
     - the control's codes, counts and blanking, each set for both crystals

The later flips get no quench in this model, so the sense switch charges
each new node from where the recycling leaves it. This is pessimistic for
the RC tail, and the quench study of the bridge will put the quench in.

The time step is held under a thousandth of the period, with reltol at
1e-3. A bridge that reads a node driven by another bridge can miss that
node's 20 ps ramp and see the edge a whole time step late. With the step at
0.0025 of the period, one PH edge in about 300 came 40 ps late at 50 MHz,
and the worst single period of one case read 0.510 % where tighter runs of
the same case gave 0.365 %. With the step at 20 ps and reltol at 1e-3 the
same case gives 0.365 %, as a run with a 10 ps step and reltol at 1e-4 does,
and a run takes about 30 s at 50 MHz and 12 s at 14.318 MHz.

``tests/loop.tcl`` runs the case matrix of ``analysis/loop.tcl``: both
crystals, Rm of 25 ohm and 125 ohm, both ends of the tracked spread (x0.829
and x1.175), and offsets of 0.1 mV, 1 mV and 3 mV in both latch states, 48
cases at 1.1 V. Every case must keep growth of 45 % or more and a period
error of 0.4 % or less, the margins that the loop keeps against the
specification's 40 % and 0.5 %. It also runs the cases of
``tests/cases/loop_*.sp``: the two restarts from a charged crystal, a case
past the start window (Control below), and five cases of the design
review's findings 17 to 20, which miss and stay in the pending list. The 56
runs take about 24 CPU minutes, 12 minutes on the 2 cores of CI.

Loop architecture
-----------------

Before this study the loop ran on the raw array with start code 17, run
code 31 after 68 decisions at 50 MHz and start code 4, run code 22 after 27
decisions at 14.318 MHz. Those codes had been found with 3 mV of offset, and
with less offset they failed. The case matrix at the raw spread (x0.854 and
x1.545) missed 26 of its 48 cases (the original deck and control, before
this study, on 2026-12-20):

.. list-table::
   :header-rows: 1

   * - Cases
     - Growth
     - Period error
   * - 50 MHz, x1.545, 0.1 mV
     - 45.0 % to 47.5 %
     - 1.43 % to 1.44 %
   * - 50 MHz, x1.545, 1 mV
     - 49.6 % to 52.6 %
     - 0.66 % to 0.67 %
   * - 50 MHz, x1.545, 3 mV
     - 53.7 % to 57.2 %
     - 0.47 % to 0.48 %
   * - 14.318 MHz, x1.545, 0.1 mV
     - 79.5 % to 80.1 %
     - 6.40 % to 6.43 %
   * - 14.318 MHz, x1.545, 1 mV and 3 mV
     - 81.5 % to 86.1 %
     - 0.46 % to 0.50 %
   * - 14.318 MHz, x0.854, +3 mV at Rm 125 ohm, -3 mV at Rm 25 ohm
     - 84.7 % to 85.5 %
     - 0.404 % to 0.422 %

At the slow end with little offset the start code sits above the largest
resistance that the RC tail allows. Each new node charges so slowly that the
loop locks to its own RC timing rather than to the crystal: at 50 MHz,
x1.545 and 0.1 mV the loop ran with PH periods 19 % long and a motional
current stuck near 10 uA until the code step, 78 degrees behind the current.
An offset helps only because it moves the threshold below VDD.

With the control of this change, which toggles PH on a detection still
asserted when the blanking ends (Control below), the old codes also fail the
14.318 MHz fast end at 3 mV (growth 11 %): the first decisions come before
T/4, and where the earlier control dropped them and waited, this one toggles
at the end of the blanking and the loop locks to the blanking rate. The kick
quench changes little (the kick's slope moves from 0.107 mV/ns to
0.118 mV/ns at 50 MHz, x0.854, 0.1 mV).

Each candidate was run on the whole matrix with ``analysis/loop_study.tcl``
(``make loop-study`` runs them all), with the fixed 0.5 ns comparator and the
control of this change, on 2026-12-20. The codes are the old ones unless the
row says otherwise, and the lead is 3.5 mV, more than three sigma of a 1 mV
comparator. The later runs used the control with the arming of finding 21 of
the design review, which acts only when a detection has not fallen after a
flip.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Spread
     - Cases kept
     - Least growth
     - Largest period error
   * - as it stood, without the kick quench
     - x0.854 to x1.545
     - 20 of 48
     - 11.0 %
     - 63.6 %
   * - as it stood, with the kick quench
     - x0.854 to x1.545
     - 20 of 48
     - 11.0 %
     - 63.6 %
   * - designed-in lead
     - x0.854 to x1.545
     - 3 of 48
     - 0.1 %
     - 94.3 %
   * - staircase (50 MHz 17, 24 after 20, 31 after 68; 14.318 MHz 3, 4
       after 3, 22 after 27)
     - x0.854 to x1.545
     - 24 of 48
     - 1.0 %
     - 67.0 %
   * - recycling (new codes)
     - x0.854 to x1.545
     - 38 of 48
     - 53.4 %
     - 0.630 %
   * - tracking array
     - x0.83 to x1.17
     - 44 of 48
     - 7.7 %
     - 63.6 %
   * - tracking array and lead
     - x0.83 to x1.17
     - 16 of 48
     - 0.2 %
     - 68.0 %
   * - tracking array and recycling (new codes)
     - x0.83 to x1.17
     - 48 of 48
     - 64.0 %
     - 0.310 %

The tracking array alone keeps every 50 MHz case (largest period error
0.370 %) and misses only the 14.318 MHz fast end at 3 mV, which relaxes with
the old start code. The recycling alone keeps 38 cases and misses the 50 MHz
slow end (x1.545), where its period error reaches 0.630 %.

The lead costs the fast end what it gives the slow end: with 3.5 mV of lead
the fast end's decisions come before T/4 and the loop relaxes, with the
tracked spread as with the raw one. The
staircase cannot widen the window at the kick, which is set by the kick's
own tail and offset. The tracking array narrows the spread from x1.81 to
x1.42 end to end, which is what the 50 MHz slow end needs. Recycling
precharges the node that goes high, so it acts as a quench of every flip: it
shortens the RC tail, so a higher start code (more offset tolerance at the
fast end) still charges in time at the slow end. With both, new codes hold
every case.

The chosen architecture is the tracking array with recycling. Its codes were
found in the loop on a subset of the matrix (Rm of 125 ohm, 0.1 mV and 3 mV
in both states, recycling for 0.35 ns through 5 ohm), and each count was
taken inside the range that passed:

.. list-table::
   :header-rows: 1

   * - Setting
     - 50 MHz
     - 14.318 MHz
   * - start code
     - 12 (208 ohm)
     - 3 (833 ohm)
   * - start codes tried
     - 12 and 14 passed, 10 stalled at x1.17, 17 relaxed at x0.83 with 3 mV
     - 3 passed, 4 relaxed at x0.83 with 3 mV, 2 failed at both ends
   * - run code
     - 31 (81 ohm)
     - 22 (114 ohm)
   * - count of decisions
     - 40 (step at 0.40 us)
     - 24 (step at 0.84 us)
   * - counts tried
     - 30, 40, 50, 68 and 90 passed
     - 20 and 27 passed, 10 and 14 relaxed at x0.83 with 3 mV
   * - blanking
     - 2.5 ns
     - 12.5 ns
   * - recycling
     - 0.4 ns through 10 ohm
     - 0.4 ns through 10 ohm

At x0.829 and x1.175, where ``tests/loop.tcl`` runs the matrix, it keeps
every case, with least growth 63.9 % and largest period error 0.315 % (both
50 MHz, x1.175, Rm 125 ohm, 0.1 mV), in a run of ``tclsh tests/loop.tcl`` on
2026-12-20:

.. list-table::
   :header-rows: 1

   * - Cases (both Rm, all offsets, both latch states)
     - Growth
     - Period error
   * - 50 MHz, x0.829
     - 70.5 % to 79.5 %
     - 0.205 % to 0.260 %
   * - 50 MHz, x1.175
     - 63.9 % to 72.7 %
     - 0.255 % to 0.315 %
   * - 14.318 MHz, x0.829
     - 92.8 % to 95.6 %
     - 0.203 % to 0.216 %
   * - 14.318 MHz, x1.175
     - 88.9 % to 93.3 %
     - 0.249 % to 0.278 %

The margin ends just past 3 mV at the 14.318 MHz fast end: at x0.829 the
loop keeps 94.7 % and 0.21 % with 3 mV, but runs at the blanking rate with
3.5 mV (76.5 %, 63.6 %) and does not start with 4 mV to 6 mV (growth 1.6 %
to 13 %). The comparator's design target of 1 mV at 1 sigma puts its
3-sigma offset at that edge, and the specification allows 6 mV. Start code
2, a step after 27 decisions and a middle code of 8 were tried at 3.5 mV and
6 mV and still relax. The earlier control, which dropped a detection inside
the blanking, kept 91.2 % and 0.252 % at 3.5 mV, so part of this edge is the
price of the blanking change (Control below). The design review holds these
cases as findings 17 and 23, with the three other weaknesses that its
reviewer found (a square-law sense switch, a real recycling switch and
supply ripple), and each stays in the pending list as a listed miss.

Recycling
~~~~~~~~~

XA is shorted to XB through a switch inside the break between the
half-bridges. The short and the 2 nH bond wires form a resonant loop with
Cp and the pads, whose half period is about 0.48 ns with 5.75 pF across the
crystal, so the charge of the node that was high moves to the node that goes
high. The time and the switch resistance were chosen on the tracked matrix's
subset (1.1 V, Rm 125 ohm, 0.1 mV and 3 mV) and at 1.3 V (50 MHz, Rm 25 ohm,
3 mV), with the codes above:

.. list-table::
   :header-rows: 1

   * - Recycling
     - Subset at 1.1 V: least growth, largest period error
     - Energy at 1.3 V, x0.83 / x1.17
   * - none (start code 17, 50 MHz cases only)
     - 59.9 %, 0.380 %
     - 9.12 / 8.74 nJ
   * - 0.25 ns, 10 ohm
     - 56.1 %, 0.585 % (50 MHz, x1.17, 0.1 mV)
     - 5.97 / 5.56 nJ
   * - 0.35 ns, 10 ohm
     - 63.1 %, 0.325 %
     - 4.64 / 4.31 nJ
   * - 0.45 ns, 10 ohm
     - 64.3 %, 0.320 %
     - 4.03 / 3.72 nJ
   * - 0.35 ns, 20 ohm
     - 59.3 %, 0.425 % (50 MHz, x1.17, 0.1 mV)
     - 5.43 / 5.04 nJ

Below 0.35 ns the 50 MHz slow end with 0.1 mV misses the period margin, and
a 20 ohm switch leaves it at the margin. The design takes 0.4 ns through
10 ohm, between the two passing times, and counts the 0.4 ns in the loop
delay. The switch is sized in the Energy section.

Control
-------

``benches/lib/inj_ctrl.cir`` holds the control as XSPICE digital models, with
every delay set to a figure for logic that could be built (20 ps a bridge,
40 ps an XOR or gate, 80 ps a flip-flop). The offset phase lasts 80 ns with EN
low and OFS high. At the fall of OFS a flip-flop latches the inverse of CMP as
SWAP, so that the threshold lies below VDD, and the same latched bit drives the
detection XOR. EN then rises with PH at 1 and SEL at the start code. The
detection (CMP XOR SWAP) is gated by the arming, which is low for the
blanking time after each PH edge and after the rise of EN, and each rising
edge of the gated detection toggles PH. A detection that ends inside the
blanking is dropped, and one that is still asserted when the blanking ends
toggles PH then. The arming also waits until the detection has been seen low
after each PH edge, so that a comparator still recovering from the flip
cannot toggle PH a second time (design review, finding 21). SEL holds the start code for ``count`` PH edges, a middle
code until ``run_count`` edges and the run code after that. The chosen
scheme steps once, so the middle code is the run code. EN falls 3.4 us after
it rose. At the fall of EN, PH toggles once and then holds, so that the next
start drives the crystal opposite to where this one left it. The timing of
OFS and EN comes from sources in the netlist, because there is no on-chip
timer yet.

Before this study an edge inside the blanking was dropped, and a detection
that stayed asserted past the blanking froze PH until it fell and rose
again. ``tests/cases/loop_14_fast_4mv.sp`` shows it: at 14.318 MHz, x0.83 and
4 mV, past the start window, the node crosses the threshold inside the
blanking after a flip and stays above it, because the motional signal is
still smaller than the offset. With the earlier control the loop gave no PH
edge after the first microsecond. With this control PH toggles when the
blanking ends. That case does not start either (growth 13 %, the loop runs
at the blanking rate), so the test asks only that PH keeps toggling. The
change also costs margin: a premature detection that the earlier control
dropped now toggles PH, and at 3.5 mV the earlier control started where this
one relaxes (design review, finding 23). Waiting a hold time after the
blanking before acting on a detection that was already asserted would keep
both, and is left open.

A start can find the crystal still charged by the previous one, with XA at
VDD and XB at VSS on Cp. If PH then began where it was left, the bridge would
apply no step, no motional current would flow and no detection edge would
come. ``tests/cases/loop_50_restart.sp`` and ``loop_14_restart.sp`` start from
those nodes at the high end of the tracked spread with 3 mV. With PH toggled
at the fall of EN they reach 68.1 % growth and 0.255 % period error at 50 MHz, and 92.9 % and 0.246 % at 14.318 MHz (``tclsh tests/loop.tcl``). With
``last_ph=0`` in the same decks before this study, so that PH started where
it was left, neither crystal gave a PH edge after the first microsecond.

``tests/control.tcl`` measures the delay from a CMP edge to the PH edge as
190.5 ps for both latch states, within the control's 0.2 ns share of the loop
budget (the arming gate on the detection adds 40 ps), and checks the
sequence, the latch in both states, the blanking of a short detection, the
toggle when a held detection outlasts the blanking (2.22 ns after the
previous edge with 2 ns of blanking), the three codes and the toggle at the
fall of EN.

Comparator in the loop
----------------------

Near a decision the voltage across the sense switch moves slowly, so the
comparator sees a ramp rather than a step. The loop gives the slope where that
voltage crosses the threshold, at the fast end (x0.83) with 0.1 mV of offset,
in the chosen architecture (``make loop-study``, 2026-12-20). The kick's slope
agrees with the one-switch model of equation (4) within 2 % at 50 MHz and
x0.83 (0.1738 mV/ns against 0.1772 mV/ns, ``tests/loop_model.tcl``).

.. list-table::
   :header-rows: 1

   * - Ramp near a decision
     - 50 MHz
     - 14.318 MHz
   * - kick
     - 0.174 mV/ns
     - 0.081 mV/ns
   * - first decision after 1 us
     - 9.13 mV/ns
     - 0.594 mV/ns

The comparator's delay limits were found in the loop with the fixed-delay
comparator, on the whole matrix: a longer delay on every decision, or a
longer delay on the kick's decision alone with 0.5 ns on the others. A limit
is the largest delay tried with which every case keeps 45 % and 0.4 %.

.. list-table::
   :header-rows: 1

   * - Comparator delay
     - 50 MHz: kept, largest period error
     - 14.318 MHz: kept, largest period error
   * - 0.5 ns on every decision
     - 24 of 24, 0.310 %
     - 24 of 24, 0.272 %
   * - 0.75 ns on every decision
     - 24 of 24, 0.385 %
     - 24 of 24, 0.300 %
   * - 1 ns on every decision
     - 17 of 24, 0.490 %
     - 24 of 24, 0.341 %
   * - 1.5 ns on every decision
     - 4 of 24, 0.890 %
     - 19 of 24, 0.411 %
   * - 1.5 ns on the kick, 0.5 ns after
     - 24 of 24, 0.310 %
     - 24 of 24, 0.276 %
   * - 2.5 ns on the kick, 0.5 ns after
     - 24 of 24, 0.310 %
     - 24 of 24, 0.275 %
   * - 5 ns on the kick, 0.5 ns after
     - 24 of 24, 0.305 %
     - 24 of 24, 0.278 %

The misses at 1 ns and 1.5 ns are at the slow end with 0.1 mV and 1 mV. The
limits for the comparator, each the largest delay tried that kept every
case, are therefore:

.. list-table::
   :header-rows: 1

   * - Ramp
     - Slope
     - Largest delay
   * - kick, either crystal
     - 0.081 to 0.174 mV/ns
     - 5 ns (the largest tried)
   * - 14.318 MHz after 1 us
     - 0.594 mV/ns
     - 1 ns
   * - 50 MHz after 1 us
     - 9.13 mV/ns
     - 0.75 ns

The least delay was found the same way, for the transistor comparator's
time lead: the fixed-delay comparator (0.5 ns) behind a lead at its input,
the input limited to 5 mV and passed through a zero and a pole three times
apart, so that a ramp's decision comes 0.5 ns less the lead after its
crossing (``lead_time_*`` in ``make loop-study``, the chosen architecture on
the whole matrix, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Lead (decision after the crossing)
     - Kept
     - Least growth
     - Largest period error
   * - 0.5 ns (0 ns)
     - 48 of 48
     - 67.3 %
     - 0.285 %
   * - 1 ns (-0.5 ns)
     - 44 of 48
     - 58.6 %
     - 67.0 %
   * - 1.5 ns (-1 ns)
     - 40 of 48
     - 2.6 %
     - 66.4 %
   * - 2 ns (-1.5 ns)
     - 40 of 48
     - 1.3 %
     - 65.3 %
   * - 2.5 ns (-2 ns)
     - 40 of 48
     - 1.1 %
     - 65.2 %

From 1 ns of lead the 50 MHz fast end with 3 mV relaxes at the blanking rate,
and from 1.5 ns the 14.318 MHz fast end with 3 mV does too, while the 50 MHz
fast end with 3 mV stops starting. The earliest decision that keeps every
case is therefore at the crossing: no ramp delay may be negative, which is
signoff's own rule for a delay row.

A comparator's delay falls as the slope rises, so between the kick and 1 us
it lies between its kick and its 1 us figures. That middle stretch was swept
only together with the rest (every decision at 0.75 ns or 1 ns), not alone,
so the comparator's own loop cases must confirm it.

The delay that the loop allows after 1 us sets the comparator, because the
kick allows several nanoseconds. On the 50 MHz ramp of about 9 mV/ns that is
a step of a few millivolts past the threshold, so the comparator must be
about as fast on that ramp as a 0.5 ns step comparator. The two-stage
limiting model (two stages of gain 20 with poles at 100 MHz and 200 MHz and
0.2 ns for the inverter chain) meets the 2.5 ns row with 1.98 ns at 10 mV
(``tests/loop_model.tcl``, which checks it against a hand calculation), and
still fails in the loop:

.. list-table::
   :header-rows: 1

   * - Two-stage model
     - Step delay at 10 mV
     - Cases kept
     - Least growth
     - Largest period error
   * - 1x bandwidth
     - 1.98 ns
     - 0 of 48
     - 32.1 %
     - 1.705 %
   * - 2x bandwidth
     - 1.09 ns
     - 40 of 48
     - 49.9 %
     - 0.715 %
   * - 4x bandwidth
     - 0.64 ns
     - 48 of 48
     - 60.5 %
     - 0.380 %

At 2x the misses are the 50 MHz slow end with 0.1 mV and 1 mV. The
comparator therefore needs about four times the bandwidth of that model,
within the 742 uA that the energy leaves at 50 MHz and 1.3 V with 1 nJ in
hand (Energy below).

Energy
------

The energy over 3.4 us at 1.3 V is first counted term by term without
recycling. Each bridge flip draws (2 Cp + Ctot - Cp) VDD² for the crystal and
its node. The switch gates are the run code's units and the two ground
switches. The unit's gate capacitance (31.3 fF) and the ground switch's width
(239 um of nfet_01v8_lvt for 10 ohm) come from the same tt run, the ground
switch's gate is taken at the unit's capacitance per area, and 1.33 covers
the tapered drivers. The quench gate is taken at 60 fF a flip, a target for
the quench still to be drawn. The crystal's stored energy is 1/2 Lm Im² at the
end, and the conduction loss is that of Rm and the switches over the ramp.

.. list-table::
   :header-rows: 1

   * - Term (nJ)
     - 50 MHz, Rm 25
     - 50 MHz, Rm 125
     - 14.318 MHz, Rm 25
     - 14.318 MHz, Rm 125
   * - Cp and pads
     - 6.90
     - 6.90
     - 1.65
     - 1.65
   * - switch gates
     - 1.24
     - 1.24
     - 0.20
     - 0.20
   * - quench and drivers
     - 0.05
     - 0.05
     - 0.01
     - 0.01
   * - crystal stored
     - 2.16
     - 1.87
     - 0.40
     - 0.39
   * - conduction
     - 0.24
     - 0.39
     - 0.02
     - 0.02
   * - total before the comparator
     - 10.58
     - 10.44
     - 2.28
     - 2.28

That would leave 0.42 nJ, or about 93 uA, for the comparator and bias at
50 MHz with 1 nJ in hand. With recycling, the crystal's node, its stored
energy and the conduction loss are taken from the behavioural loop instead,
at 1.3 V with 3 mV of offset and the larger of the two spread ends. The
switch gates then hold the tracked units (x1.21 of the present unit's gate
energy at ff_hot_high, the Tracking array section), the ground switches and
the recycling switch. The recycling switch must conduct while both of its
ends pass through mid-rail, where an n-channel device with its gate at VDD
hardly conducts (design review, finding 19), so it is sized at full drive
for 10 ohm (239 um) and its gate is boosted to 2 VDD, four times the energy
of a VDD swing. That is a hand figure until the bridge draws the switch.

.. list-table::
   :header-rows: 1

   * - Term (nJ)
     - 50 MHz, Rm 25
     - 50 MHz, Rm 125
     - 14.318 MHz, Rm 25
     - 14.318 MHz, Rm 125
   * - loop
     - 4.23
     - 4.12
     - 0.77
     - 0.77
   * - switch gates
     - 3.37
     - 3.37
     - 0.78
     - 0.78
   * - quench and drivers
     - 0.05
     - 0.05
     - 0.01
     - 0.01
   * - total before the comparator
     - 7.64
     - 7.54
     - 1.57
     - 1.56
   * - left with 1 nJ in hand
     - 3.36
     - 3.46
     - 9.43
     - 9.44
   * - comparator and bias current
     - 742 uA
     - 765 uA
     - 2085 uA
     - 2086 uA

The energy leaves 742 uA for the comparator and bias at 50 MHz and 1.3 V.
The boosted recycling switch is about 2 nJ of the 3.37 nJ of switch gates at
50 MHz, so the drawn switch can move this figure by several hundred
microamperes.

Decoupling
----------

Each flip draws its charge from the internal supply, which reaches the board
through 2 nH and 0.2 ohm in each rail. The ringing of that network drives
current through Ctot and the sense switch, and so appears across the switch
in the decision window. The analysis integrates the network over 20 flips at
50 MHz and 1.3 V, with the charge drawn in 0.3 ns (a quench edge) and the
start code at the high end of the spread, and takes the largest ripple in the
last 2 ns before a decision. The decoupling is a capacitor in series with
sqrt(L / C), which damps the 4 nH of the two rails.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Series resistance
     - Ripple
   * - 0.5 nF
     - 2.83 ohm
     - 1.40 mV
   * - 1 nF
     - 2.00 ohm
     - 1.36 mV
   * - 1.5 nF
     - 1.63 ohm
     - 0.78 mV
   * - 2 nF
     - 1.41 ohm
     - 0.52 mV
   * - 3 nF
     - 1.15 ohm
     - 0.29 mV

The design takes 3 nF in series with 1.15 ohm, the smallest on the list that
keeps the ripple under half the 1 mV row, because the network model leaves out
the wiring inside the block. The start benches measure the ripple itself.
