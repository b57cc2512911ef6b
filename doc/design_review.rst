Design review
=============

The injector starts a crystal oscillator by self-timed energy injection. An
H-bridge drives the crystal, a comparator watches the voltage across the sense
switch that is on, and each detection edge toggles the bridge state PH (the
reference paper on self-timed energy injection, sections II and III). The
table below holds the failing cases that the design review of the plan found
in this design, and one case from a second review of the plan. Each row gives
the severity, the case, the change made to the design and the test or run that
covers the case in this repository. You should read the last column as the
state of the repository today. It contains the primitive set, the hand
analysis, the XSPICE control and a behavioural loop, but none of the
injector's circuits, so the rows name what covers each case now and what will
cover it once the part exists. The later sections hold the review of the
loop tolerance, which changed the plan, the review of the loop architecture
that the behavioural loop then chose, and the plan's third review, which
found the comparator's leak from the sensed node.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 1
     - Blocker
     - The loop budget multiplied the sensing lag and the delay lag, although
       the two add. At 50 MHz with code 5 (260 ohm) and 2.1 ns of loop delay,
       θ is 29.8° plus 37.8°, which is 67.6°. Growth falls near 30 %, the
       period pull is 0.77 % at 1 us, and the behavioural loop does not lock
       at all (growth 0.3 %).
     - The loop budget is one phase,
       θ = atan(ω Rsw Ctot) + ω (Tcomp + Tctrl + Tnonoverlap + Tdrv). The
       period row needs θ below 57° at 50 MHz and below 24° at 14.318 MHz
       by 1 us. The loop delay target is about 1 ns.
     - The loop phase, growth and period pull of ``make analysis``, and the
       cases of ``tests/loop.tcl`` in the behavioural loop (growth and
       period rows at both ends of the spread). The start benches follow
       once the injector exists.
   * - 2
     - Blocker
     - No fixed sense code meets growth, period and a 3-sigma offset over the
       corner spread of the switch. Equation (6) at 6 mV needs Rsw above
       about 150 ohm at 50 MHz and 620 ohm at 14.318 MHz, while equation (5)
       at 1 ns and the period row need it below about 244 ohm and 390 ohm.
       The on-resistance of pfet_01v8_lvt spans x0.87 to x1.44 over the CI
       corners and about 2:1 over the full grid.
     - The control drives SEL with a start code until a count of decisions,
       and then with a lower run code, stepping well before 1 us. The
       analysis sets both codes and the count over the spread, for both
       crystals, at the comparator's design offset of 1 mV (1 sigma). Where
       the start window is narrower than the spread, the on-resistance of the
       array is made to track a reference (replica-biased gate drive), or the
       code becomes a per-die trim that the bench emulates and the datasheet
       states.
     - The loop architecture study of the hand analysis, which found that
       no code held the raw array's spread and chose the tracking array with
       recycling, and ``tests/loop.tcl``, which runs the 48 cases at both
       ends of the tracked spread with offsets of 0.1 mV, 1 mV and 3 mV. The
       start benches at every corner, with the kit's res corners added,
       follow once the injector exists.
   * - 3
     - Blocker
     - With both inputs at VDD and diode-connected PMOS loads, the input pair
       sits in triode, with VDS of 26 mV at tt and 3 mV at sf, -40 C and
       1.1 V (a pfet_01v8_lvt VT of 0.73 V against 0.57 V for
       nfet_01v8_lvt). The first stage then gains less than 1, so the offsets
       of the loads and of the second stage are not divided down.
     - The loads are symmetric PMOS current sources, biased by a replica or
       common-mode loop that holds the drains about 0.3 V below VDD. The
       offset bench prints the headroom (least VDS minus VDSAT of a
       first-stage device), and a project row requires 50 mV or more. The
       offset budget has a line for the second stage.
     - Not covered yet: the headroom figure (``headroom_mv``) of the
       comparator's offset bench at every corner, once the comparator exists.
   * - 4
     - Blocker
     - SWAP exchanged only the comparator inputs, which inverts CMP. On about
       half of the dies the flip-flop then toggles on the re-arm edge and the
       bridge drives against the current. About 5 of the 10 ``growth_mc``
       samples fail on a clean design.
     - SWAP also inverts the detection edge. The control clocks the toggle
       flip-flop on the detection edge (CMP XOR SWAP) only, blanked until the
       input matrix has switched and during the quench pulse. The planted
       fault inverts the one latched bit that feeds both uses.
     - The cases of ``tests/loop.tcl``, each offset in both signs, which set
       the latch each way, and the latch checks of ``tests/control.tcl``.
       The ``growth_mc`` row follows once the injector exists.
   * - 5
     - Major
     - The XSPICE models with their default delays add 3.5 ns to 4.5 ns
       between CMP and the bridge, which is past the 90° limit at 50 MHz.
     - Every model in the control netlist has explicit delays, set to a
       budgeted figure for logic that could be built, and the loop budget has
       a line for the control. The delay from a CMP edge to the bridge gates
       is measured once.
     - ``tests/control.tcl``, which measures 190.5 ps from a CMP edge to the
       PH edge against the control's 0.2 ns share.
   * - 6
     - Major
     - The nfet_03v3_nvt quench has VT near -0.18 V. At the low node (gate
       and source at 0 V) it conducts about 21 uA/um from VDD through the
       ground switch all the time (35 uA/um at ff, 85 C and 1.3 V). This
       costs about 0.15 nJ per um over 3.4 us, or about 10 nJ for a 65 um
       device. The lvt quench stops at 0.56 V (tt) to 0.71 V (ff) below VDD,
       not at one threshold below it.
     - The nvt variant is drawn with an nfet_01v8_lvt switch in series so
       that it can be turned off. Both variants are judged on growth,
       settling and energy at tt and at ff_hot_high, with CMP blanked during
       the pulse. The analysis uses the measured quench residual.
     - Not covered yet: the runs of the quench study, once the quench is
       drawn.
   * - 7
     - Major
     - Each flip draws about 14 pC through 2 nH and 0.2 ohm in each rail.
       With an undamped 55 pF decoupling capacitor the internal supply rings
       at about 340 MHz and decays in about 20 ns. This puts 40 mV to 57 mV
       peak to peak across the sense switch in the decision window, against a
       first-cycle signal near 1 mV. Kelvin sensing does not reject it,
       because the ringing drives real current through Cp and the switch.
     - The decoupling is damped by a series resistance near the square root
       of L/C and sized by analysis against the supply network of the bench.
       The start benches print the internal supply ripple in the decision
       window, and the plan has an area line.
     - Not covered yet: the ripple figure (``ripple_mv``) of the start
       benches, once the injector exists.
   * - 8
     - Major
     - The energy budget left out the energy stored in the crystal
       (1/2 Lm Im², 1.0 nJ to 1.7 nJ at 1.3 V) and the conduction loss. The
       margin at ff_hot_high is then about 0.8 nJ rather than 3 nJ.
     - The budget and the analysis include the stored and the conduction
       energy, and the comparator current is budgeted together with its
       delay. Where the margin stays under 1 nJ, the charge-recycling switch
       becomes part of the design instead of a route to the stretch row.
     - The energy table of ``make analysis``, which puts the 50 MHz margin
       at 0.57 nJ and so brings in the charge-recycling switch. The
       ``energy_50`` and ``energy_14`` rows follow once the injector exists.
   * - 9
     - Major
     - ``make`` ran every configuration, so CI ran injector_full with 600
       offset points and 110 start-up points, about 113 min on 2 cores. The
       CI configuration alone comes to about 58 min on 2 cores, with a
       start-up run time of 60 s that had not been measured.
     - ``make`` runs the primitives and injector configurations, and
       ``make release`` runs injector_full, whose faults carry
       ``release = true``. The CPU time of one extracted start-up run is
       measured first and held near 50 s.
     - Not covered yet: the CI run time that the CI script prints, once the
       injector configurations exist.
   * - 10
     - Minor
     - Equation (3) of the reference paper as printed gives
       φ = atan(1 / (ω Rsw Ctot)), the complement of the physical lag
       atan(ω Rsw Ctot) of its Fig. 6 model. Rmax at 50 MHz is 265 ohm with
       the printed form and 286 ohm with the physical one.
     - The analysis solves both forms, states which one the design uses, and
       compares each with an ngspice run of the one-switch model.
     - ``tests/analysis_sims.tcl``: at the physical form's Rmax the
       one-switch model crosses zero at 3T/4 minus the delay (14.000 ns
       against 14.000 ns), and at the printed form's it crosses at
       13.602 ns.
   * - 11
     - Blocker, because the start stalls
     - From the second review of the plan. EN low turns every switch off and
       nothing equalises XA and XB, so a start that ended with PH at 1 can
       leave XA at VDD and XB at VSS on Cp. At -40 C leakage removes this
       charge slowly. When the next start raises EN with PH at 1 again,
       neither node moves. The crystal sees no step and no motional current
       flows, and XA stays above the decision threshold, so no detection
       edge comes and PH never toggles. The bridge holds DC for 3.4 us and
       the oscillator does not start. The benches run one start from equal
       nodes, so no row fails.
     - The control toggles PH once at each fall of EN, so that every start
       begins with PH opposite to its value when EN last fell, leftover
       charge adds to the kick and the crystal sees a step of at least VDD.
     - ``tests/cases/loop_50_restart.sp`` and ``loop_14_restart.sp`` in the
       behavioural loop start from XA at VDD and XB at VSS. Both start with
       the toggle, and both give no PH edge after 1 us with ``last_ph=0``.
       ``tests/control.tcl`` checks the toggle. A start bench on the drawn
       injector stays in the pending list as
       ``kusel:case:restart_precharged``.

Second run of the behavioural model
-----------------------------------

The design review of the plan ran its behavioural model of the bridge loop a
second time to check fixes 1 and 2. The model has ideal switches, an ideal
comparator with a threshold below VDD and a pure loop delay. It ran at 1.1 V
with 1 ns of loop delay, a quench residual of 0.6 V, Rm of 125 ohm and the
switch resistance at x0.87 and x1.44 of nominal. The table gives the results
of that model, not of any run in this repository.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Crystal
     - Sense code
     - Result
   * - 50 MHz
     - 200 ohm, fixed
     - No start at x1.44 with 0.1 mV of offset (growth 0.3 %).
   * - 50 MHz
     - 160 ohm, stepped to 80 ohm after 60 decisions
     - Growth of 63 % to 74 % and a period error of 0.20 % to 0.30 % at both
       ends of the spread, with 0.1 mV and 3 mV of offset. With 6 mV at
       x0.87 the loop ran as a relaxation oscillator (growth 13 %), and a
       blanking time of T/4 after each flip did not change that.
   * - 14.318 MHz
     - 700 ohm, stepped to 200 ohm after 20 decisions
     - Growth of 85 % to 93 % and a period error of at most 0.39 % up to
       3 mV of offset. With 6 mV at x0.87 the start stalled.
   * - 14.318 MHz
     - 700 ohm, stepped to 200 ohm after 30 decisions
     - The step came after 1 us and the period row failed (3 % to 9 %).

The start window is therefore set by the offset that the loop must tolerate.
For this reason the design target of the comparator is an offset of 1 mV
(1 sigma), half the limit of the specification, which keeps its 3-sigma offset
inside the window. The analysis will report the 6 mV case as it stands, and
the ``growth_mc`` row will judge the spread of the drawn comparator.

Review of the loop tolerance
----------------------------

After the hand analysis and the behavioural loop landed, a two-stage
comparator model that meets the delay row was put into the loop and failed
it. The plan was changed to judge the comparator in the loop, and that change
went to one reviewer with the requirements and the plan. Its five findings
are numbered on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 12
     - Blocker
     - The start at the slow end of the spread worked only because of the
       lead that a 3 mV threshold gives. At 50 MHz and x1.545 the period
       error was 0.53 % at 2 mV and 1.355 % at 0.2 mV, and the corner runs
       use the nominal comparator, so the start rows would fail at
       ss_hot_low and sf_cold_low on a correct design.
     - The loop architecture was chosen again in the behavioural loop over
       offsets of 0.1 mV, 1 mV and 3 mV in both latch states, both spread
       ends and both crystals. The tracking array with recycling was chosen,
       with new codes, and the kit's res corners were added to the
       configurations.
     - The loop architecture study of the hand analysis, and the 48
       cases of ``tests/loop.tcl``, which all keep 45 % and 0.4 %. The start
       rows at every corner follow once the injector exists.
   * - 13
     - Major
     - The phase budget of the plan admitted comparators that fail in the
       loop, because tan(theta) / (w t) understates the worst single period
       by about 2.4.
     - The comparator's limits come from the loop: the largest delay on
       each ramp with which every case keeps its margins.
     - The delay limits and ramps of the hand analysis (Comparator in the
       loop). The comparator's own loop cases follow with the comparator.
   * - 14
     - Major
     - The comparator's allowance counted 3.4 nJ of recycling, but a 0.1 ns
       short behind the 2 nH bond wires saves under 1 nJ.
     - The recycling time was chosen in the loop with the bond wires in
       place (0.4 ns through 10 ohm) and counted in the loop delay, and the
       comparator current is what the energy leaves with 1 nJ in hand.
     - The recycling table and the energy section of the hand analysis.
       See also finding 19.
   * - 15
     - Minor
     - The quench fired only on PH edges, so the kick saw the full VDD step
       and the start window admitted codes above the kick's Rmax.
     - The one-shot also fires at the rise of EN.
     - The kick quench of the behavioural loop (0.6 V below VDD for 1 ns),
       which every loop case runs with, and the start window of
       ``make analysis``, taken from a 0.6 V step. The quench study follows
       with the bridge.
   * - 16
     - Minor
     - The delay bench's ramps were steeper than the loop's, and its worst
       figure was the kick's.
     - The delay bench prints one delay for each of the loop's ramps, with
       the slopes that the loop measures.
     - The ramp table of the hand analysis (0.174 and 0.081 mV/ns at the
       kick, 9.13 and 0.594 mV/ns after 1 us), and ``tests/loop_model.tcl``,
       which checks the kick's slope against equation (4). The delay bench
       follows with the comparator.

Review of the loop architecture
-------------------------------

Before the tracking array with recycling was adopted, one reviewer was given
only the specification, the plan and the change, and tried to break it with
concrete cases in the behavioural loop, with a square-law sense switch, an
n-channel recycling switch, supply ripple and other variants of its own. It
reran the reference cases and got the same figures. Its findings follow,
with growth and period error at 1.1 V.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 17
     - Blocker
     - The loop fails abruptly just past the 3 mV at which the matrix
       stops. At 14.318 MHz and x0.83 it keeps 94.7 % and 0.21 % at 3 mV but
       gives 76.5 % and 63.6 % at 3.5 mV and 13 % at 4 mV. At 50 MHz the fast
       end fails at 5 mV. The first decisions at the start code come before
       T/4, the crystal holds only 12.6 uA when the fixed count steps to the
       run code, and the run code then relaxes at the blanking rate. 1 mV of
       supply ripple or a replica error to x0.78 reaches the same edge at
       3 mV. The specification allows 6 mV at 3 sigma, and no row sees it,
       because ``growth_mc`` runs at 50 MHz.
     - Open. Start code 2 at 14.318 MHz, a later step (27 decisions) and a
       middle code of 8 were tried and still relax at 3.5 mV. The step to
       the run code should wait until the loop stops relaxing, for example
       by counting only decisions that come after the blanking, or the
       comparator's offset should be cancelled rather than only its sign
       latched.
     - ``tests/cases/loop_14_fast_3p5mv.sp`` and ``loop_14_fast_6mv.sp``,
       listed misses in the pending list.
   * - 18
     - Major
     - The model's sense switch is a linear resistor. A tracked unit is held
       to its resistance at a 10 mV drop only, and at ss, 85 C, its current
       at a 0.3 V drop is 0.65 of the linear one (a square law with a 0.46 V
       saturation fits it within 0.02). At 50 MHz, x1.17 and 0.1 mV this
       gives 56.5 % and 0.495 %.
     - Open. The bridge puts the kit's device into the loop, and the codes
       are judged again with it.
     - ``tests/cases/loop_50_slow_square_law.sp`` (``switch_vsat`` in the
       loop model), a listed miss.
   * - 19
     - Major
     - The 10 ohm recycling switch carries the 50 MHz slow end (without it
       14 %, with 30 ohm 0.78 %), and the analysis sized it as an n-channel
       device that conducts at half its drive near mid-rail. The kit's
       nfet_01v8_lvt with its gate at 1.1 V gives 2.79 kohm um at full drive
       but 319 kohm um at mid-rail. An n-channel switch of 5.8 ohm at full
       drive with a 0.70 V threshold gives 0.425 %, and with the square-law
       sense switch 49.5 % and 0.705 %, which fails the row.
     - Open. The energy section now sizes the switch at full drive with its
       gate boosted to twice VDD, a hand figure until the bridge draws it.
       The codes are judged again with the drawn switch.
     - ``tests/cases/loop_50_slow_device_switches.sp`` (``recycle_vt``), a
       listed miss.
   * - 20
     - Major
     - No supply ripple is budgeted. With 2 mV at 30 MHz the 14.318 MHz
       slow end with 0.1 mV gives 0.545 %, and at 50 MHz 10 mV at 33 MHz
       gives 1.405 %, because the start code's kick signal is only 1 mV to
       2 mV.
     - Open. The start benches print ``ripple_mv``, and the decoupling is
       sized against it.
     - ``tests/cases/loop_14_slow_ripple.sp`` (``ripple`` in the loop
       model), a listed miss.
   * - 21
     - Minor
     - A detection still asserted when the blanking ended toggled PH, so a
       comparator that had not yet recovered from the flip would toggle PH
       again. With a 2.6 ns comparator PH toggled every 3.58 ns.
     - Fixed. The control arms only once the detection has been seen low
       after each PH edge.
     - ``tests/control.tcl`` (``control_held_once``), which fails without
       the fix.
   * - 22
     - Minor
     - The two latch states are mirror images in the model, so the 48 cases
       are 24 distinct ones. The tracked spread was rounded inward (x0.83 and
       x1.17 against x0.829 and x1.175). 2 pF of pad capacitance gives
       0.505 %. The deck's message said two periods where it checks four.
       ``tests/loop.tcl`` adds about 50 runs to CI.
     - The matrix now runs at x0.829 and x1.175, the message is corrected,
       and the CPU time of ``make test`` is measured in the CI note. The
       pad capacitance is the crystal model's and is not changed here.
     - ``tests/loop_lib.tcl`` for the matrix, and the CI run time.

One more case was found while the findings above were checked, and is
numbered on:

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 23
     - Major
     - Toggling PH on a detection still asserted when the blanking ends
       removes the offset margin past 3 mV. At 14.318 MHz, x0.829 and
       3.5 mV the control that dropped such a detection kept 91.2 % and
       0.252 %, and this control gives 76.5 % and 63.6 %, because it toggles
       on every premature detection and the loop locks to the blanking rate.
       With the old codes the same holds at 3 mV. At 4 mV the old control
       froze PH and this one relaxes, so neither starts.
     - Open. Wait a hold time after the blanking before acting on a
       detection that was already asserted, so that a premature detection
       is dropped as before and only one that stays asserted breaks the
       stall. The arming gate is on the decision path, and the control's
       0.2 ns share leaves about 10 ps for it.
     - ``tests/cases/loop_14_fast_3p5mv.sp``, a listed miss, and
       ``loop_14_fast_4mv.sp``, which checks only that PH keeps toggling.

The reviewer's runs that held: 1.3 V at both ends and both crystals,
a replica error to x1.25, bond wires of 1 nH and 3 nH, recycling for 0.3 ns
and 0.6 ns or through 15 ohm, a quench residual of 0.8 V or a 0.3 ns quench,
restarts from a running crystal, and a 5 ps time step (0.305 % against
0.31 %). With the fixed comparator 0.75 ns gave 0.375 % and 1 ns 0.485 %.

Four more were found while the comparator schematics were designed and
run in the loop (the comparator guide), and are numbered on:

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 24
     - Blocker
     - No comparator tried meets the loop's ramp limits. Eight attempts
       gave 1.5 ns to 3.4 ns on the 50 MHz ramp at tt against 0.75 ns, and
       the schematic gives 2.10 ns on the 14.318 MHz ramp against 1 ns. With
       L of 0.35 um or more each stage costs about its gain times 0.1 ns on
       a slow ramp at tt, and about 1.6 times that at ss_cold_low. At tt the
       loop then misses growth of 40 % or period error of 0.5 % in 7 of its
       8 test cases.
     - Open, narrowed. The second schematic (finding 27) meets the
       14.318 MHz ramp at tt, ff_hot_high and tt_hot_res_high (0.78, 0.35
       and 0.86 ns) with a lead in its fourth stage, but gives 2.02 ns at
       sf_cold_low, and the 50 MHz ramp stays between 0.94 ns and 2.46 ns.
       A lead in the second stage gave 0.87 ns to 0.96 ns on the 50 MHz
       ramp at tt outside signoff, and raised the offset sigma by 1.2 mV to
       1.4 mV in quadrature, because the degenerated stage gains half as
       much at DC. What is left:
       a lead whose resistor and capacitor track the stages' lag over the
       corners, which the n-channel resistor at VDD does not (it leads most
       at ff_hot_high and least at sf_cold_low).
     - ``tests/loop_comparator.tcl``, whose misses are listed
   * - 25
     - Major
     - At ff_hot_high the loop with the transistor comparator stalls in five
       cases (14.318 MHz with 0.1 mV and 1 mV at both ends, and 50 MHz at
       the slow end with 0.1 mV): PH stops toggling before the first
       microsecond ends. With 3 mV the same crystals run.
     - Fixed. The cause is the input matrix's leak from the sensed node
       (finding 28): at ff, 85 C, 1.1 V the single-switch matrix pulled the
       selected node 3.98 mV below VDD through 979 ohm, more than the
       kick's reversed current can undo, so the comparator never saw the
       node come back up to its threshold. With the matrix of T-switches
       ``leak_mv`` is 0.005 mV there, and no loop case stalls at
       ff_hot_high or tt_hot_res_high in the design run (the comparator
       guide, In the loop).
     - ``make loop-comparator``
   * - 26
     - Major
     - The first schematic's current-source loads set both its offset and
       its speed. Their current mismatch reached the input divided only by
       the pair's gain, so loads of 160 / 1 um were needed for 2.23 mV of
       sigma, and their gates, driven by a common-mode loop, recovered
       slowly from a step (4.99 ns at sf_cold_low, of which the first stage
       took 3.3 ns).
     - Fixed in the second schematic. The loads are p-channel devices in
       triode with their gates at VSS, a resistance whose mismatch is the
       threshold mismatch divided by an overdrive of about 0.7 V, and a
       replica of one load, held at the reference by an amplifier that sets
       every tail, keeps the drains near VDD - 0.21 V. Offset sigma
       1.78 mV and step delay 3.42 ns at sf_cold_low in signoff. The loads
       are not the current sources that the comparator issue named, and
       ``headroom_mv`` now reads the pair and its tail only. Tails that
       follow the loads' resistance carry less current at the cold slow
       corners, which is where the step still misses 2.5 ns.
     - ``benches/offset.sp``, ``benches/delay.sp``; the comparator guide
       (Attempts)
   * - 27
     - Major
     - Each stage of the comparator adds its lag on a ramp, and a faster
       chain costs offset: every change that cut the lag (smaller loads,
       smaller second-stage devices, lower gain per stage) raised the
       offset sigma, and the reverse (comparator guide, Attempts).
     - Partly fixed. The fourth stage has split tails joined by an
       n-channel resistor, with a capacitor from each source to VDD. Its
       zero cancels part of the chain's lag on a ramp without changing the
       trip point. Outside signoff the 14.318 MHz ramp at tt took 2.13 ns
       without it (with a second-stage pair of 16 um) and 0.80 ns with it
       (and a pair of 32 um), and its offset cost is divided by the first
       three stages' gain. Larger capacitors made the delay negative at
       ff_hot_high (-0.41 ns with 0.6 pF), which signoff rejects and which
       would move decisions ahead of the crossing, so the capacitor is set
       by ff_hot_high and the cold corners keep most of their lag.
     - ``benches/delay.sp``; the comparator guide (Attempts)

Review at the third landing
---------------------------

The plan's third review ran the landed loop at offsets that the loop study
had not used, put the landed comparator through operating points and its
own delay decks at more current, and timed a start run. Its findings 28 to
37 follow, each with what covers it here or will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 28
     - Blocker
     - The input matrix drew current from the sensed node. With PH high the
       off switch from the ``+`` input to XB, which the bridge holds at VSS,
       had the whole supply across it, and its leak flowed out of XA
       through the sense switch: 3.35 mV below VDD through 690 ohm at ff,
       85 C, 1.3 V. The offset-sign phase and a bench that drives XA from a
       source cannot see it, and it caused the stalls of finding 25.
     - Fixed. Each path to XA or XB is a T-switch whose middle node a
       pull-up holds at VDD when it is off (the comparator guide, Input
       matrix). ``leak_mv`` is at most 0.054 mV over the full grid (fs,
       85 C, 1.1 V), against 8.45 mV for the single-switch matrix at fs,
       85 C, 1.3 V.
     - ``leak_mv`` rows in both configurations; ``leak_single_switch`` in
       ``tests/comparator.tcl``; the loop cases at ff_hot_high and
       tt_hot_res_high in ``make loop-comparator``
   * - 29
     - Blocker
     - The gain chain has a speed floor: more current took the 50 MHz ramp
       at ss_cold_low from 2.22 ns to about 1.3 ns and no further, against
       0.75 ns, and the kick's ramp passed 5 ns at the cold corners.
     - Out of reach at the cold corners for this chain, recorded. A
       push-pull back end on a tail from IBIAS, a narrower second-stage
       pair and a wider first stage bring the step, the kick and the
       14.318 MHz ramp inside their rows at every CI corner, and the 50 MHz
       ramp to 0.70 ns to 1.79 ns (sf_cold_low) against 0.75 ns; the
       comparator guide (Speed) gives the analysis and five attempts, and
       the row carries them as its out-of-reach record.
     - the ramp-delay rows, delay_ramp50 listed as unmet; the loop cases
   * - 30
     - Major
     - A voltage lead on the threshold cannot stand in for a time lead: its
       advance fades as the motional current grows, and it broke other
       cases.
     - Not adopted. The only lead is the fourth stage's, in the signal path
       (finding 27).
     - the loop cases
   * - 31
     - Major
     - A 50 MHz loop run with the transistor comparator takes 333 s of CPU,
       and the CI configuration will hold 52 start runs.
     - Open, for the injector schematic: a cost table for CI and a measured
       limit per start run, set against a tight-tolerance reference.
     - the injector guide's cost table, when the injector exists
   * - 32
     - Minor
     - The comparator guide gave supply currents from ngspice's default
       mode, and two analysis scripts sourced the test library's figure
       reader.
     - Fixed. The currents now come from signoff's ``supply_ua``, and the
       reader is ``analysis/figures.tcl``.
     - ``supply_ua`` rows; ``tests/figures.tcl``
   * - 33
     - Blocker
     - No fixed time lead fits both ends of the corner spread: it must be at
       least the cold corners' lag less the limit and below the smallest
       delay at ff_hot_high.
     - Answered for the slow ramps. The push-pull back end narrowed the
       kick's spread to 0.095 ns to 0.91 ns and the 14.318 MHz ramp's to
       0.11 ns to 0.95 ns, and the fourth stage's lead is sized so that no
       ramp delay is negative at any CI corner. The behavioural loop with
       a time lead at the fixed-delay comparator's input keeps every case
       with decisions at the crossing and loses the 3 mV fast ends with
       decisions 0.5 ns early, so no row needs a lower limit past 0 ns.
       The 50 MHz ramp's spread (0.70 ns to 1.79 ns) still exceeds what a
       lead can shift (finding 29).
     - the ramp-delay rows at every corner; ``lead_time_*`` in
       ``make loop-study``
   * - 34
     - Major
     - The current budget was set per supply, but the full grid judges
       energy at every process and temperature at 1.3 V.
     - Fixed as a row. ``supply_ua`` is held at 742 uA or less at every
       corner of both configurations. It is at most 702.7 uA (ff, 85 C,
       1.3 V) on the full grid. At fs, 85 C, 1.3 V the figure is
       696.1 uA with the output at a rail, and a sweep of the input
       through the trip point, where the output inverters conduct,
       reaches 727.9 uA.
     - ``supply_ua`` rows in both configurations
   * - 35
     - Major
     - The leak is worst at fs, 85 C, 1.3 V, which only the full grid
       reaches; an off T-switch of two 80 um devices still drew 0.56 uA
       through a 16 um pull-up there.
     - Fixed. The pull-up and the crystal-side device's length were sized
       at fs, 85 C, 1.3 V, and ``leak_mv`` is printed at every corner of
       both configurations.
     - ``leak_mv`` rows in both configurations
   * - 36
     - Major
     - Long devices on the matrix paths cost delay: L of 1 um on the XA and
       XB paths took the 14.318 MHz ramp at tt from 0.78 ns to 1.03 ns.
     - Fixed with a limit. Only the crystal-side device of each T-switch is
       longer (L 0.45 um), because its leak flows from VDD into the grounded
       crystal node and counts in ``supply_ua``. Every step and ramp delay
       is at or below the single-switch matrix's at all eight CI corners.
       The T-switches put 1.29 pF on the selected crystal node against
       0.70 pF before, which a bench driven from a source does not see but
       the loop does (the comparator guide, Input matrix).
     - the delay bench; the loop cases
   * - 37
     - Major
     - The CI time did not add up once the start runs are counted.
     - Open, for the injector schematic: a CI table of 110 CPU minutes or
       less, and the loop tests that the start benches cover leave
       ``make test``.
     - the injector guide's cost table, when the injector exists

Speed probes of the third review
--------------------------------

The third review also probed the chain behind the large first pair before
the speed issue was written. Its findings 38 to 45 follow, with what the
speed issue ran against each.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 38
     - Major
     - Poly-resistor loads with a beta-multiplier bias held their own chain
       within 0.46 ns over four corners, but the back end added 0.73 ns to
       1.32 ns, so the 50 MHz ramp took 2.13 ns to 3.06 ns.
     - Not adopted, as the review advised. The back end is the push-pull
       stage instead, 0.49 ns to 0.68 ns on the kick at every CI corner
       (the comparator guide, Speed).
     - ``delay_back_kick_ns`` in the delay bench
   * - 39
     - Major
     - The 64 um pair that holds the offset row costs 0.3 ns to 0.4 ns on
       the 50 MHz ramp against a 16 um pair, and the back end carries most
       of the rest.
     - The pair is kept; the back end was rebuilt. On this schematic the
       matrix and first stage take 0.53 ns to 0.81 ns of the 50 MHz ramp
       and the back end 0.33 ns to 0.40 ns (the comparator guide, Speed).
     - the ramp rows; the offset rows
   * - 40
     - Blocker
     - The small-pair chain narrowed only the 50 MHz ramp; the kick took up
       to 7.14 ns.
     - No small-pair chain. On this schematic the kick takes at most
       0.91 ns and the 14.318 MHz ramp at most 0.95 ns at every CI corner.
     - the ramp rows
   * - 41
     - Major
     - Stored offset charge droops by tens of millivolts over 3.4 us at the
       hot corners.
     - No storage.
     - none needed
   * - 42
     - Major
     - Offset storage hides the inverted swap bit.
     - No storage; the large pair's offset keeps the fault visible.
     - growth_mc under the swap fault, when the injector exists
   * - 43
     - Major
     - Offset storage absorbs the half-width fault.
     - No storage; ``tests/faults/half_width_input_device.patch`` is still
       caught by offset_3sigma on this schematic.
     - the [[fault]] entry in ``signoff/injector.toml``
   * - 44
     - Major
     - Judging a stored offset needs a transient per mismatch sample.
     - No storage.
     - none needed
   * - 45
     - Major
     - Tails from IBIAS with 8 um first-stage loads and a push-pull back
       end flattened the delays but lost first-stage gain and so offset,
       the fourth-stage lead went negative at the fast corners, and the
       push-pull stage stopped short of the rails at ff_hot_high.
     - The push-pull back end is kept, on a tail from IBIAS, with 1:1
       mirrors whose diodes need little gate voltage; with 10 mV at the
       input CMP comes within 14 mV and 22 mV of the rails at ff_hot_high
       and 0.7 mV at tt (DC runs outside signoff); the gain stages keep the replica bias and their gain, and
       the fourth stage's lead is sized to stay positive. Fixed tails on
       the gain stages were tried twice and were slower (the comparator
       guide, Speed, attempts 1 and 2); a lead in the third stage that acts
       at the cold corners cost the offset row (attempt 4).
     - the ramp rows, the offset rows and ``supply_ua`` at every corner


Findings of the comparator's layout
-----------------------------------

Drawing the comparator and simulating Magic's extraction of it raised the
following. The comparator guide (Layout) gives the runs behind each figure.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Finding
     - Response
     - Verified by
   * - 46
     - Major
     - The extracted comparator carries 10 fF to 17 fF of wiring on each
       stage net and 7.5 fF on CMP, which adds 0.6 ns to 1.6 ns to the step
       delay. The step delay misses 2.5 ns and the 14.318 MHz ramp 1 ns at
       five CI corners (3.79 ns and 1.97 ns at sf_cold_low).
     - Three layouts were drawn (Comparator layout, attempts 1 to 3); the
       one with the loads above their stages and every stage net in one
       channel stands. The supply row leaves 16 uA and the offset row
       0.3 mV, so neither more current nor wider loads can buy the time
       back. The rows stay listed.
     - ``injector:spec:delay`` and ``injector:spec:delay_ramp14`` in
       ``signoff/pending``
   * - 47
     - Major
     - The extracted devices take the kit's source and drain resistance of
       0.14/W squares, against the schematic's 0.29/W, which raised the
       supply to 765.6 uA at ff_hot_high.
     - The schematic uses 0.14/W, and the replica load is 0.78 um: 725.7 uA.
     - ``supply_ua`` at every CI corner
   * - 48
     - Minor
     - DC sweeps of the extracted comparator converge slowly in signoff's
       HSPICE compatibility mode, so that the offset bench took 81 s a run.
     - The benches find the trip point by bisection on operating points
       (7.8 s), within 0.7 uV of the sweeps.
     - ``tests/comparator.tcl``, and the trip points compared once
   * - 49
     - Minor
     - Resistance extraction split the comparator into 26,684 resistors and
       made one delay run take more than 7 minutes.
     - The comparator is signed off with capacitance only. The wire
       resistance left out has not been measured.
     - not verified
   * - 50
     - Major
     - In the behavioural loop the extracted comparator keeps growth of
       40 % and period error of 0.5 % in 9 of the 24 cases at tt,
       ss_cold_low and ff_hot_high, against 18 for its schematic; the
       50 MHz slow end misses at every corner and every 50 MHz case misses
       at ss_cold_low (least growth 24.4 %).
     - None yet beyond finding 46; the cases are listed with their figures.
     - ``kusel:case:loop_comparator_extracted`` in ``signoff/pending``
   * - 51
     - Minor
     - The loop deck shifted the comparator's input device by its schematic
       name, which the extracted netlist lacks, and ngspice ran on without
       the offset.
     - The case deck finds the device's fingers by their nets and the loop
       deck voids a run in which a shift did not take.
     - ``tests/loop_lib.tcl`` and ``tests/loop_model.tcl``


Review at the fourth landing
----------------------------

The review of the drawn comparator measured its extraction and gave these
findings; 52 to 55 are its measurements, 56 a run that the reviewer's case
prompted, and 57 to 60 the reviewer's. The comparator guide gives the runs
behind the responses to 52 to 60; 61 came from a later measurement of the
drawn comparator's select paths, which no bench in the repository repeats.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Finding
     - Response
     - Verified by
   * - 52
     - Blocker
     - The chain's own nets carry nearly all of the extracted comparator's
       slowdown (3.79 ns at sf_cold_low as drawn, 2.42 ns with their wiring
       removed), and the replica bias gives the cold corners 322 uA to
       331 uA against 725.7 uA at ff_hot_high.
     - The chain is designed on a design netlist with the layout's
       diffusions, dummies and 30 fF and 4 fF of wiring, with poly resistor
       loads on tails mirrored from IBIAS (600 uA to 710 uA over the CI
       corners). On it the step is 2.18 ns or less at every CI corner. The
       chain is drawn in the old floorplan, where the step after extraction
       misses at ss_hot_low and tt_hot_res_high; the layout by signal flow
       follows.
     - ``make design`` (signoff/design.toml); ``injector:spec:delay`` in
       ``signoff/pending``
   * - 53
     - Blocker
     - Magic's extraction with resistance moved the trip point at tt by
       1.3 mV, which offset_3sigma's margin would not have covered.
     - Not answered by this change: the sign-off with resistance comes
       with the layout by signal flow. The new chain's offset_3sigma has 3 mV to spare at tt
       after extraction (2.97 mV against 6 mV).
     - not verified
   * - 54
     - Major
     - A 50 MHz loop run on the extracted comparator costs 1057 s of CPU;
       merging fingers cuts it to 404 s, but dropping the dummies is not
       exact.
     - Not answered by this change; the merged simulation netlist comes
       with the layout by signal flow.
     - not verified
   * - 55
     - Major
     - Every comparator loop case used a positive offset, so the other
       latch state was never run with the transistor comparator.
     - The loop cases take offsets of each sign: ``make loop-comparator``
       runs 0.1, 1 and 3 mV of each sign at four corners, and the CI test
       the two ends that missed most, in both latch states, at tt and
       ss_cold_low.
     - ``tests/loop_comparator.tcl``; the comparator guide, In the loop
   * - 56
     - Blocker
     - On the schematic the offset sigma reached 2.07 mV and mean plus three
       sigma 6.57 mV at sf points of the full grid, which CI never sampled.
     - Resistor loads and an input pair of the same area with a shorter
       gate: sigma 1.01 mV to 1.67 mV and the three-sigma band within
       -5.46 mV and 4.64 mV at all 20 points on the schematic; CI samples the
       offset at sf_cold_low as well as tt.
     - ``offset_sigma_sf`` and ``offset_3sigma_sf`` in
       ``signoff/injector.toml``; the full grid at release
   * - 57
     - Blocker
     - The resistance sign-off, the merged netlist and CI time did not
       close together.
     - CI time is held by running a subset of the loop cases in
       ``make test`` (the comparator guide, Cost); the extraction tolerance
       and the merged netlist come with the layout by signal flow.
     - ``.ci/run`` on two cores
   * - 58
     - Major
     - A merged device written as ``m = N`` alone gets one finger's
       mismatch.
     - No merged netlist is written yet; the trap is recorded for it.
     - not verified
   * - 59
     - Major
     - The drawn devices add 0.26 ns at sf_cold_low with no chain wiring,
       and chain wiring costs about 7 ps a femtofarad, so a 0.3 ns layout
       allowance was spent before any route.
     - The chain is judged on the design netlist, which carries the drawn
       diffusions and dummies; its delays sit 0.11 ns to 0.18 ns behind the
       plain schematic's, and the sensitivity of each net (3 ps to 10 ps a
       femtofarad on the step) is given for the layout to keep within.
     - ``tests/design_netlist.tcl``; the comparator guide, Design netlist
   * - 60
     - Minor
     - res_xhigh_po rises 1.36 times at ss_cold_low, and the ss corners run
       res high.
     - The loads are res_high_po, whose value moves with the res corner and
       a positive 0.05 % per kelvin; the chain is judged at both ss corners
       and both tt res corners, and the loop decks now load each corner's
       res and cap models.
     - the delay rows at every CI corner; ``tests/loop_lib.tcl``
   * - 61
     - Minor
     - The guide's select switching times are the schematic's; extracted, at
       ss_cold_low the path turning off still conducts when the 2.5 ns
       blanking ends.
     - The guide names their source and says so.
     - the comparator guide, Input matrix
