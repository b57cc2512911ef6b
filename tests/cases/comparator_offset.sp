* Comparator stand-in with a planted trip point and first-stage nets

* CMP switches where XA passes KA plus the planted trip, or never with
* still=1. The first-stage nets that the offset bench copies onto its own
* devices (PLUS, MINUS, D1, D2, TAIL1 and the tails' gate IBIAS) sit at
* planted voltages.
* Bleak draws a planted current from XA in each state of PH and SWAP (named
* high or low, PH first), a negative one into it.
.subckt comparator xa xb ka kb ph ofs swap ibias cmp vdd vss
+ trip={case_trip} still={case_still}
+ vplus={case_plus} vminus={case_minus} vd1={case_d1} vd2={case_d2} vtail1={case_tail1} vibias={case_ibias}
+ leak_hl={case_leak_hl} leak_hh={case_leak_hh} leak_lh={case_leak_lh} leak_ll={case_leak_ll}
Bcmp cmp vss V = (1 - still)*v(vdd, vss)*0.5*(1 + tanh((v(xa, ka) - trip)/1u))
Vplus plus vss {vplus}
Vminus minus vss {vminus}
Vd1 d1 vss {vd1}
Vd2 d2 vss {vd2}
Vtail1 tail1 vss {vtail1}
Vibias ibias vss {vibias}
Bleak xa vss I = v(ph, vss) > 0.5*v(vdd, vss)
+ ? (v(swap, vss) > 0.5*v(vdd, vss) ? leak_hh : leak_hl)
+ : (v(swap, vss) > 0.5*v(vdd, vss) ? leak_lh : leak_ll)
.ends
