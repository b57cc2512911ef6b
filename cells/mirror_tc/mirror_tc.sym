v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=din dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=dout dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=s dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
T {@symname} -55 -75 0 0 0.3 0.3 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {din} -55 -24 0 0 0.2 0.2 {}
T {dout} 55 -24 0 1 0.2 0.2 {}
T {s} -20 45 3 0 0.2 0.2 {}
T {vss} 20 45 3 0 0.2 0.2 {}
