* Comparator stand-in with a planted trip point and three kit devices

* CMP switches where XA passes KA plus the planted trip, or never with
* still=1. XMina, XMinb and XMtail1 share one gate bias and one size, so
* their VDSAT is the same and their VDS minus VDSAT differ by exactly the
* planted drain voltages, which the offset bench's headroom must pick the
* least of. Bleak draws a planted current from XA in each state of PH and
* SWAP (named high or low, PH first), a negative one into it.
.subckt comparator xa xb ka kb ph ofs swap ibias cmp vdd vss
+ trip={case_trip} still={case_still} vda={case_vda} vdb={case_vdb} vdt={case_vdt}
+ leak_hl={case_leak_hl} leak_hh={case_leak_hh} leak_lh={case_leak_lh} leak_ll={case_leak_ll}
Bcmp cmp vss V = (1 - still)*v(vdd, vss)*0.5*(1 + tanh((v(xa, ka) - trip)/1u))
Vgate gate vss 0.7
XMina da gate vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
Vda da vss {vda}
XMinb db gate vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
Vdb db vss {vdb}
XMtail1 dt gate vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
Vdt dt vss {vdt}
Rbias ibias vss 1meg
Bleak xa vss I = v(ph, vss) > 0.5*v(vdd, vss)
+ ? (v(swap, vss) > 0.5*v(vdd, vss) ? leak_hh : leak_hl)
+ : (v(swap, vss) > 0.5*v(vdd, vss) ? leak_lh : leak_ll)
.ends
