* switch_array_tc with planted bit errors

* The multiplier of each bit's units is 1 + error_k/100, so each bit's
* conductance is error_k percent high, and the array bench must read the
* ratio errors that these give.
.param error_0=0 error_1=0 error_2=0 error_3=0 error_4=0
.subckt switch_array_tc d s ks kg b0 b1 b2 b3 b4 vnw vss
XM1 d b0 s vnw sky130_fd_pr__pfet_01v8_lvt L=0.7 W=5.8 nf=1 mult=1 m={1+error_0/100}
XM2 d b1 s vnw sky130_fd_pr__pfet_01v8_lvt L=0.7 W=11.6 nf=2 mult=1 m={1+error_1/100}
XM3 d b2 s vnw sky130_fd_pr__pfet_01v8_lvt L=0.7 W=23.2 nf=4 mult=1 m={1+error_2/100}
XM4 d b3 s vnw sky130_fd_pr__pfet_01v8_lvt L=0.7 W=46.4 nf=8 mult=1 m={1+error_3/100}
XM5 d b4 s vnw sky130_fd_pr__pfet_01v8_lvt L=0.7 W=92.8 nf=16 mult=1 m={1+error_4/100}
XM6 ks kg s vnw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 mult=1 m=1
.ends
