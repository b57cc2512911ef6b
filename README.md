# kusel

kusel is a Tcl package of Magic layout primitives for the SkyWater SKY130 PDK,
and the analog blocks that are built from it. The primitives draw their own
transistors (diffusion, poly, contacts and straps) in nfet_01v8_lvt and
pfet_01v8_lvt with a gate length of 0.35 um or more, so that fingers, shared
diffusion and dummies stay under the generator's control, and their own
res_high_po poly resistors. The first block is a
self-timed energy-injection start-up circuit for crystal oscillators, which
runs from 1.2 V (1.1 V to 1.3 V, -40 C to 85 C).

The cells built so far are listed in `signoff/primitives.toml` and
`signoff/injector.toml`, and everything that is not built or not met yet is
listed in `signoff/pending`. The comparator is drawn and signed off on its
extraction; its design and its open rows are in `doc/comparator.rst`.

## Required tools

| tool | used for |
|---|---|
| Magic | drawing the layouts with kusel, extraction |
| netgen | LVS |
| xschem | schematics and their netlists |
| ngspice | the benches |
| KLayout | DRC with the PDK's deck |
| tclsh | the project's tests |
| signoff | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners and mismatch |

The sky130A PDK must be installed under `$PDK_ROOT`.

## Build and sign off

On a fresh machine two commands are needed:

    make         # draws every layout, netlists every schematic, then signs off
    make test    # runs the layout checks and the project's own tests

`make` runs `signoff run` on `signoff/primitives.toml` and
`signoff/injector.toml`. `make release` runs `signoff/injector_full.toml` with
`--release`. `make check-layout` runs the guard-ring and centroid checks of
`kusel/check.tcl` on the test cells and the comparator. `make design-netlist`
writes the comparator's schematic netlist with its drawn diffusions, dummies
and expected wiring, and `make design` simulates the delay bench on it at the
CI corners, a design run and no sign-off (`doc/comparator.rst`, Design
netlist). `make analysis` prints the injector's hand analysis
(`doc/analysis.rst` explains it). `make loop-study` runs the behavioural loop
over the candidates of the loop architecture, about 20 CPU minutes for each
candidate's 48 cases (13 CPU minutes for each of the five time-lead
candidates in a run on 2026-12-21). `make loop-comparator` runs the loop
around the transistor comparator's schematic at four device corners with
offsets of 0.1, 1 and 3 mV of each sign, 96 cases, of which a 50 MHz one
took 430 s to 700 s and a 14.318 MHz one 158 s to 274 s, six to eight at a
time, on 2026-12-21 (about ten CPU hours).
`make loop-comparator-extracted` runs the same loop around the extracted
comparator at tt, ss_cold_low and ff_hot_high with 0.1 mV and 3 mV of each
sign; it was last run on the previous chain, whose 50 MHz cases took about
23 CPU minutes each. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list, which is what CI accepts
while the design is being built. `.ci/run` installs what is missing and runs
both commands.

## Opening a cell

After `make`, the layout of a cell is in `build/mag` and can be opened in Magic
with the PDK's start-up file:

    cd build/mag
    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cc_pair_tc

The schematic opens in xschem with the PDK's xschemrc:

    XSCHEM_USER_LIBRARY_PATH=$PWD/cells xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc cells/cc_pair_tc/cc_pair_tc.sch

## Layout of the repository

| folder | contents |
|---|---|
| `kusel/` | the Tcl package (`package require kusel` inside Magic) and its rules in `kusel/rules.tcl` |
| `cells/NAME/` | schematic, symbol and layout script of each cell |
| `benches/` | ngspice testbenches that signoff runs, the crystal models and the XSPICE control in `benches/lib/`, and the behavioural loop in `benches/model/` |
| `analysis/` | the hand analysis as code |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the project's own code, with their inputs in `tests/cases/` |
| `doc/` | user guide, hand analysis and design review |
| `build/` | everything generated; never committed |
