Hand analysis
=============

The injector drives the crystal from an H-bridge and toggles the bridge at
each zero crossing of the motional current, which the comparator finds from
the voltage across the sense switch that is on (the reference paper on
self-timed energy injection, section II). This analysis sets the sense codes,
the loop-delay budget, the comparator's targets and the decoupling before any
of them is drawn. It is code: ``make analysis`` runs ``analysis/injection.tcl``,
which prints every table below and writes them to ``build/analysis/report.txt``
with the plot ``build/analysis/allowed_offset.svg``. Every figure on this page
comes from that command on 2026-12-19 unless the text names another run.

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
review assumed, and the windows below use it.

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
theta = atan(w Rsw Ctot) + w (Tcomp + Tctrl + Tnonoverlap + Tdrv). The growth
per cycle scales as cos(theta), and the injection pulls the period by
tan(theta) / (w t). For the period row (0.5 % from 1 us on), theta must stay
under 57.5 degrees at 50 MHz and 24.2 degrees at 14.318 MHz.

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
   * - drivers
     - 0.2 ns
   * - total
     - 1.0 ns

Code window
-----------

The array's unit is 2500 ohm at tt, so code n gives 2500 / n ohm. A start
code must allow the design offset at the low end of the spread on the kick
(equation (6) at 1.1 V) and keep Rmax at the high end (equation (5) with the
1 ns budget). A run code must keep the period pull within 0.5 % at the high end
and allow the specification's 6 mV at the low end, once the current has grown.
The run code chosen is the lowest resistance whose count of decisions, with
half again for margin, still steps before 0.7 us. The step must come well
before 1 us, because the period row starts there.

.. list-table::
   :header-rows: 1

   * - Window at 1.1 V
     - 50 MHz
     - 14.318 MHz
   * - start, 3 mV
     - 139 to 166 ohm, codes 16 to 17
     - 556 to 800 ohm, code 4
   * - start, 6 mV
     - 159 to 166 ohm, empty
     - 639 to 800 ohm, empty
   * - run after 0.7 us, 3 mV
     - codes 11 to 31
     - codes 7 to 31
   * - run after 0.7 us, 6 mV
     - codes 11 to 31
     - codes 7 to 16

At the specification's 6 mV the start window is empty for both crystals over
the measured spread. The start window at 3 mV holds two codes at 50 MHz and
one at 14.318 MHz, so the drawn comparator must reach its design target of
1 mV at 1 sigma, and a wider spread calls for an array resistance that tracks
a reference (replica-biased gate drive) or a per-die trim of the start code.

The analysis proposes, for 50 MHz, start code 16 (156 ohm), run code 31
(81 ohm) after 34 decisions, and for 14.318 MHz, start code 4 (625 ohm), run
code 10 (250 ohm) after 18 decisions, each with a blanking time of T/8. Its
loop phase at the high end of the spread is 46.0 degrees at the start and 33.3
degrees in the run at 50 MHz (pull 0.21 % at 1 us), and 32.7 and 16.9 degrees
at 14.318 MHz (pull 0.34 %).

Behavioural loop
----------------

``benches/model/loop_ideal.sp`` closes the loop around the real crystal models
(``benches/lib/crystals.lib``, with 2 nH and 1 pF on each pin and the supply
network) with ideal switches of the chosen resistances, a comparator with a
fixed offset and a 0.5 ns delay, 0.3 ns of non-overlap and drivers, and the
XSPICE control (``benches/lib/inj_ctrl.cir``). It prints ``growth_pct``,
``period_err_pct`` and ``energy_nj`` as the start benches will. The quench is
not modelled. ``tests/loop.tcl`` runs the cases of ``tests/cases/loop_*``: both
crystals at 1.1 V and Rm = 125 ohm, at the two ends of the measured spread and
with +3 mV and -3 mV of offset, which set the offset latch each way, and the
two restart cases of the Control section.

The analysis's proposal does not hold in the loop. At 50 MHz and the low end
of the spread the step to 69 ohm after 34 decisions turns the loop into a
relaxation oscillator (growth 8.6 %, period error 68 %). At 14.318 MHz the
loop stalls at the low end and pulls the period by 0.62 % at the high end.
Equation (6) does not see either effect, so the count and the run code were
searched in the loop itself, in sweeps of about 130 sets of the case decks at
the measured spread that were run during design and are not kept in the
repository. The passing sets form narrow islands:

* At 50 MHz, start code 17 and run code 31 pass at both ends with a step after
  66 to 70 decisions. Steps after 34 to 60 decisions relax at the low end of the
  spread, and smaller units than 2500 ohm relax there too.
* At 14.318 MHz, start code 4 passes only with a late step. With the step
  after 25 decisions run code 18 passes, after 27 decisions run codes 20 and 22
  pass, and counts in between stall at the low end or pull the period past
  0.5 % at the high end.

.. list-table::
   :header-rows: 1

   * - Chosen
     - 50 MHz
     - 14.318 MHz
   * - start code
     - 17 (147 ohm)
     - 4 (625 ohm)
   * - run code
     - 31 (81 ohm)
     - 22 (114 ohm)
   * - count of decisions
     - 68 (step at 0.68 us)
     - 27 (step at 0.94 us)
   * - blanking
     - 2.5 ns
     - 12.5 ns
   * - unit resistance
     - 2500 ohm
     - 2500 ohm

These are the figures of ``tclsh tests/loop.tcl`` (run by ``make test``) with
the chosen parameters:

.. list-table::
   :header-rows: 1

   * - Case
     - Growth
     - Period error
     - Energy
   * - 50 MHz, spread x0.854, +3 mV / -3 mV
     - 70.2 %
     - 0.300 / 0.250 %
     - 6.53 nJ
   * - 50 MHz, spread x1.545, +3 mV / -3 mV
     - 53.7 %
     - 0.480 %
     - 5.87 nJ
   * - 14.318 MHz, spread x0.854, +3 mV / -3 mV
     - 84.7 %
     - 0.404 / 0.394 %
     - 1.43 nJ
   * - 14.318 MHz, spread x1.545, +3 mV / -3 mV
     - 85.3 %
     - 0.467 %
     - 1.35 nJ

The margins are thin. At 50 MHz the period error at the high end of the
spread is 0.48 % against 0.5 %, and at 14.318 MHz the step comes at 0.94 us,
close to the 1 us from which the period row counts. With the spread measured
here the design needs the change that the design review names for a window
narrower than the spread: an array resistance that tracks a reference
(replica-biased gate drive), or a per-die trim of the codes. The energy in the
loop stays well under the hand figures, because the loop leaves out the
switch gates, the comparator and the quench.

Control
-------

``benches/lib/inj_ctrl.cir`` holds the control as XSPICE digital models, with
every delay set to a figure for logic that could be built (20 ps a bridge,
40 ps an XOR or gate, 80 ps a flip-flop). The offset phase lasts 80 ns with EN
low and OFS high. At the fall of OFS a flip-flop latches the inverse of CMP as
SWAP, so that the threshold lies below VDD, and the same latched bit drives the
detection XOR. EN then rises with PH at 1 and SEL at the start code. Each
rising edge of CMP XOR SWAP toggles PH, unless it comes within the blanking
time after the previous PH edge, in which case it is dropped. After the count
of PH edges SEL steps to the run code, and EN falls 3.4 us after it rose. At
the fall of EN, PH toggles once and then holds, so that the next start drives
the crystal opposite to where this one left it. The timing of OFS and EN comes
from sources in the netlist, because there is no on-chip timer yet.

A start can find the crystal still charged by the previous one, with XA at
VDD and XB at VSS on Cp. If PH then began where it was left, the bridge would
apply no step, no motional current would flow and no detection edge would
come. ``tests/cases/loop_50_restart.sp`` and ``loop_14_restart.sp`` start from
those nodes at the high end of the spread. With PH toggled at the fall of EN
they reach 53.8 % growth and 0.475 % period error at 50 MHz, and 84.7 % and
0.454 % at 14.318 MHz (``tclsh tests/loop.tcl``). With ``last_ph=0`` in the
same decks, so that PH starts where it was left, neither crystal gives a PH
edge after the first microsecond.

``tests/control.tcl`` measures the delay from a CMP edge to the PH edge as
150.5 ps for both latch states, within the control's 0.2 ns share of the loop
budget, and checks the sequence, the latch in both states, the blanking, the
code step and the toggle at the fall of EN.

Comparator in the loop
----------------------

Near the decision the voltage across the sense switch moves slowly, so the
comparator sees a ramp rather than a step. The analysis takes the switch
current of equation (4) in the physical form at 1.1 V and the nominal
resistance, finds its zero crossing, and gives the voltage across the switch
0.5 ns later, the comparator's share of the loop delay.

.. list-table::
   :header-rows: 1

   * - Overdrive 0.5 ns after the crossing
     - 50 MHz
     - 14.318 MHz
   * - kick, start code
     - 0.081 mV
     - 0.040 mV
   * - first cycle after the code step
     - 2.04 mV
     - 0.51 mV

The kick is the hardest case. The comparator must respond within its 0.5 ns
share to a ramp that has reached well under 0.1 mV, which calls for a large
gain ahead of the inverter chain. The comparator's ``delay_loop_ns`` figure is
taken at the kick's overdrive of each crystal, which the analysis computes for
its own proposed start codes (16 and 4).

Energy
------

The energy over 3.4 us at 1.3 V is counted term by term. Each bridge flip
draws (2 Cp + Ctot - Cp) VDD² for the crystal and its node. The switch gates
are the run code's units and the two ground switches. The unit's gate
capacitance (31.3 fF) and the ground switch's width (239 um of
nfet_01v8_lvt for 10 ohm) come from the same tt run, the ground switch's gate
is taken at the unit's capacitance per area, and 1.33 covers the tapered
drivers. The comparator
and bias are budgeted at 100 uA, and the quench gate at 60 fF a flip. These two
are targets for the parts still to be drawn. The crystal's stored energy is
1/2 Lm Im² at the end, and the conduction loss is that of Rm and the switches
over the ramp.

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
     - 0.21
     - 0.21
   * - comparator and bias
     - 0.45
     - 0.45
     - 0.45
     - 0.45
   * - quench and drivers
     - 0.05
     - 0.05
     - 0.01
     - 0.01
   * - crystal stored
     - 2.52
     - 2.19
     - 0.41
     - 0.41
   * - conduction
     - 0.28
     - 0.45
     - 0.01
     - 0.02
   * - total
     - 11.43
     - 11.27
     - 2.75
     - 2.75

The margin against the 12 nJ row is 0.57 nJ at 50 MHz, under the 1 nJ that
the design keeps, so the charge-recycling switch that shorts XA to XB during
the non-overlap time becomes part of the design. It halves the Cp term and
brings the 50 MHz total to 7.98 nJ.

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
