* Comparator stand-in with the input matrix of single switches

* The matrix that the T-switches replaced: each input reaches XA, XB, KA,
* KB or VDD through one 40 um pfet_01v8_lvt, decoded from PH, OFS and SWAP.
* CMP follows the sign of the + input against the - input, and D1, D2,
* TAIL1 and IBIAS sit where the offset bench's copies of the first stage
* look for them.
.subckt switch40 drain gate source bulk
XMswitch drain gate source bulk sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
.ends

.subckt comparator xa xb ka kb ph ofs swap ibias cmp vdd vss
Bsa sa vss V = (v(ph, vss) > 0.5*v(vdd, vss) && v(ofs, vss) < 0.5*v(vdd, vss) && v(swap, vss) < 0.5*v(vdd, vss)) ? 0 : v(vdd, vss)
Bsb sb vss V = (v(ph, vss) < 0.5*v(vdd, vss) && v(ofs, vss) < 0.5*v(vdd, vss) && v(swap, vss) < 0.5*v(vdd, vss)) ? 0 : v(vdd, vss)
Bta ta vss V = (v(ph, vss) > 0.5*v(vdd, vss) && v(ofs, vss) < 0.5*v(vdd, vss) && v(swap, vss) > 0.5*v(vdd, vss)) ? 0 : v(vdd, vss)
Btb tb vss V = (v(ph, vss) < 0.5*v(vdd, vss) && v(ofs, vss) < 0.5*v(vdd, vss) && v(swap, vss) > 0.5*v(vdd, vss)) ? 0 : v(vdd, vss)
Bofsb ofsb vss V = v(ofs, vss) > 0.5*v(vdd, vss) ? 0 : v(vdd, vss)
XMpxa plus sa xa vdd switch40
XMpxb plus sb xb vdd switch40
XMpka plus ta ka vdd switch40
XMpkb plus tb kb vdd switch40
XMpofs plus ofsb vdd vdd switch40
XMmka minus sa ka vdd switch40
XMmkb minus sb kb vdd switch40
XMmxa minus ta xa vdd switch40
XMmxb minus tb xb vdd switch40
XMmofs minus ofsb vdd vdd switch40
Bcmp cmp vss V = v(vdd, vss)*0.5*(1 + tanh(v(plus, minus)/1u))
Vd1 d1 vss 1.0
Vd2 d2 vss 1.0
Vtail1 tail1 vss 0.5
Vibias ibias vss 0.67
.ends
