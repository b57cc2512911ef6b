v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {NMOS 1:1 current mirror} 200 -380 0 0 0.4 0.4 {}
N 320 -230 320 -300 {lab=din}
N 200 -300 320 -300 {lab=din}
N 240 -200 280 -200 {lab=din}
N 520 -200 560 -200 {lab=din}
N 480 -230 480 -300 {lab=dout}
N 480 -300 600 -300 {lab=dout}
N 320 -170 320 -120 {lab=s}
N 480 -170 480 -120 {lab=s}
N 320 -120 480 -120 {lab=s}
N 400 -120 400 -80 {lab=s}
N 320 -200 400 -200 {lab=vss}
N 400 -200 480 -200 {lab=vss}
N 400 -260 400 -200 {lab=vss}
C {devices/iopin.sym} 200 -300 0 1 {name=p1 lab=din}
C {devices/iopin.sym} 600 -300 0 0 {name=p2 lab=dout}
C {devices/iopin.sym} 400 -80 1 0 {name=p3 lab=s}
C {devices/iopin.sym} 400 -260 3 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l1 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l2 sig_type=std_logic lab=din}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1
L=8
W=24
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 1 {name=M2
L=8
W=24
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
