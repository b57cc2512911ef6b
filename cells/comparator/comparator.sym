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
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=xa dir=in}
T {xa} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=xb dir=in}
T {xb} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ka dir=in}
T {ka} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=kb dir=in}
T {kb} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ph dir=in}
T {ph} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ofs dir=in}
T {ofs} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=swap dir=in}
T {swap} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
T {ibias} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=cmp dir=out}
T {cmp} 75 -6 0 1 0.2 0.2 {}
L 4 0 -180 0 -200 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 4 0 180 0 200 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {@symname} -75 -205 0 0 0.3 0.3 {}
T {@name} 20 -205 0 0 0.2 0.2 {}
