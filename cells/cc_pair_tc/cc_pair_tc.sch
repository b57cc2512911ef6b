v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {NMOS differential pair} 200 -380 0 0 0.4 0.4 {}
N 320 -230 320 -300 {lab=d1}
N 200 -300 320 -300 {lab=d1}
N 480 -230 480 -300 {lab=d2}
N 480 -300 600 -300 {lab=d2}
N 200 -200 280 -200 {lab=g1}
N 520 -200 600 -200 {lab=g2}
N 320 -170 320 -120 {lab=s}
N 480 -170 480 -120 {lab=s}
N 320 -120 400 -120 {lab=s}
N 400 -120 480 -120 {lab=s}
N 400 -120 400 -80 {lab=s}
N 320 -200 400 -200 {lab=vss}
N 400 -200 480 -200 {lab=vss}
N 400 -260 400 -200 {lab=vss}
C {devices/iopin.sym} 200 -300 0 1 {name=p1 lab=d1}
C {devices/iopin.sym} 600 -300 0 0 {name=p2 lab=d2}
C {devices/iopin.sym} 200 -200 0 1 {name=p3 lab=g1}
C {devices/iopin.sym} 600 -200 0 0 {name=p4 lab=g2}
C {devices/iopin.sym} 400 -80 1 0 {name=p5 lab=s}
C {devices/iopin.sym} 400 -260 3 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1
L=1
W=128
nf=16
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 1 {name=M2
L=1
W=128
nf=16
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
