v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Binary-weighted PMOS switch array with a Kelvin pass switch} 160 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} 160 -360 0 0 {name=p1 lab=d}
C {devices/iopin.sym} 280 -360 0 0 {name=p2 lab=s}
C {devices/iopin.sym} 400 -360 0 0 {name=p3 lab=ks}
C {devices/iopin.sym} 520 -360 0 0 {name=p4 lab=kg}
C {devices/iopin.sym} 640 -360 0 0 {name=p5 lab=b0}
C {devices/iopin.sym} 760 -360 0 0 {name=p6 lab=b1}
C {devices/iopin.sym} 880 -360 0 0 {name=p7 lab=b2}
C {devices/iopin.sym} 1000 -360 0 0 {name=p8 lab=b3}
C {devices/iopin.sym} 1120 -360 0 0 {name=p9 lab=b4}
C {devices/iopin.sym} 1240 -360 0 0 {name=p10 lab=vnw}
C {devices/iopin.sym} 1360 -360 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
L=0.7
W=5.8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M2
L=0.7
W=11.6
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l6 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l7 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M3
L=0.7
W=23.2
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l11 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M4
L=0.7
W=46.4
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l13 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l15 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l16 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M5
L=0.7
W=92.8
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l17 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l18 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l19 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l20 sig_type=std_logic lab=vnw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M6
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l21 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l22 sig_type=std_logic lab=ks}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l23 sig_type=std_logic lab=kg}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l24 sig_type=std_logic lab=vnw}
