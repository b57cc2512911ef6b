* guard_ring_tc with a planted gate offset

* The planted source sits in series with the gate of the g1 device, so the
* ring bench must read planted_mv as its offset.
.param planted_mv=0
.subckt guard_ring_tc d1 d2 g1 g2 s vnw vss
Vplanted g1_inner g1 {planted_mv/1000}
XM1 d1 g1_inner s vnw sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=8 mult=1 m=1
XM2 d2 g2 s vnw sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=8 mult=1 m=1
.ends
