* Crystal and supply models

* 50 MHz crystal
.subckt crystal50 xa xb gnd rm=25
.param lm=1.18m frequency=50e6
.param omega={8*atan(1)*frequency}
.param cm={1/(omega**2*lm)}

* bond wires and pads
Lbonda xa pada 2n
Lbondb xb padb 2n
Cpada pada gnd 1p
Cpadb padb gnd 1p

* shunt and motional branches
Cp pada padb 5p
Rm pada motional1 {rm}
Lm motional1 motional2 {lm}
Cm motional2 motional3 {cm}
Vmotional motional3 padb 0
.ends crystal50

* 14.318 MHz crystal
* The kick-start note's printed C1 does not resonate at 14.318 MHz with this Lm, so Cm is taken from the resonance.
.subckt crystal14 xa xb gnd rm=25
.param lm=9.076m frequency=14.318e6
.param omega={8*atan(1)*frequency}
.param cm={1/(omega**2*lm)}

* bond wires and pads
Lbonda xa pada 2n
Lbondb xb padb 2n
Cpada pada gnd 1p
Cpadb padb gnd 1p

* shunt and motional branches
Cp pada padb 4p
Rm pada motional1 {rm}
Lm motional1 motional2 {lm}
Cm motional2 motional3 {cm}
Vmotional motional3 padb 0
.ends crystal14

* Supply network
.subckt supply vdd_source vss_source vdd vss
Lvdd vdd_source vdd_wire 2n
Rvdd vdd_wire vdd 0.2
Lvss vss_source vss_wire 2n
Rvss vss_wire vss 0.2
.ends supply
