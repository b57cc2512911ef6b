* cc_pair_tc with a planted gate offset

* The planted source sits in series with the gate of the g1 device, so the
* pair bench must read planted_mv as its offset.
.param planted_mv=0
.subckt cc_pair_tc d1 d2 g1 g2 s vss
Vplanted g1_inner g1 {planted_mv/1000}
XM1 d1 g1_inner s vss sky130_fd_pr__nfet_01v8_lvt L=2 W=64 nf=16 mult=1 m=1
XM2 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt L=2 W=64 nf=16 mult=1 m=1
.ends
