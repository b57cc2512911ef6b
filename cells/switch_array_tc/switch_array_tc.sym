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
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
L 4 80 -100 60 -100 {}
L 4 80 -60 60 -60 {}
L 4 80 -20 60 -20 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 -80 100 -60 100 {}
L 4 80 60 60 60 {}
L 4 80 100 60 100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=d dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=s dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=ks dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=kg dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=b0 dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=b2 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=b3 dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=b4 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=vnw dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
T {@symname} -55 -155 0 0 0.3 0.3 {}
T {@name} 65 -155 0 0 0.2 0.2 {}
T {d} 55 -104 0 1 0.2 0.2 {}
T {s} 55 -64 0 1 0.2 0.2 {}
T {ks} 55 -24 0 1 0.2 0.2 {}
T {kg} -55 -104 0 0 0.2 0.2 {}
T {b0} -55 -64 0 0 0.2 0.2 {}
T {b1} -55 -24 0 0 0.2 0.2 {}
T {b2} -55 16 0 0 0.2 0.2 {}
T {b3} -55 56 0 0 0.2 0.2 {}
T {b4} -55 96 0 0 0.2 0.2 {}
T {vnw} 55 56 0 1 0.2 0.2 {}
T {vss} 55 96 0 1 0.2 0.2 {}
