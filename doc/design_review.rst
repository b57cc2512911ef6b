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
cover it once the part exists.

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
     - The code window of ``make analysis`` over the spread measured at the
       CI corners, and ``tests/loop.tcl``, which confirms the start code, run
       code and count of each crystal at both ends of that spread. The start
       benches at every corner follow once the injector exists.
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
     - The cases of ``tests/loop.tcl`` with +3 mV and -3 mV of offset, which
       set the latch each way, and the latch checks of ``tests/control.tcl``.
       The ``growth_mc`` row follows once the injector exists.
   * - 5
     - Major
     - The XSPICE models with their default delays add 3.5 ns to 4.5 ns
       between CMP and the bridge, which is past the 90° limit at 50 MHz.
     - Every model in the control netlist has explicit delays, set to a
       budgeted figure for logic that could be built, and the loop budget has
       a line for the control. The delay from a CMP edge to the bridge gates
       is measured once.
     - ``tests/control.tcl``, which measures 150.5 ps from a CMP edge to the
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
