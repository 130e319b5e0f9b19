v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 300 -80 300 -80 -10 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=in}
L 4 -100 0 -80 0 {}
T {outp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=outn dir=in}
L 4 -100 20 -80 20 {}
T {outn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=o1p dir=in}
L 4 -100 40 -80 40 {}
T {o1p} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=o1n dir=in}
L 4 -100 60 -80 60 {}
T {o1n} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cm1 dir=out}
L 4 -100 80 -80 80 {}
T {cm1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cm2 dir=out}
L 4 -100 100 -80 100 {}
T {cm2} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=r1 dir=in}
L 4 -100 120 -80 120 {}
T {r1} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=g1 dir=in}
L 4 -100 140 -80 140 {}
T {g1} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=g2 dir=in}
L 4 -100 160 -80 160 {}
T {g2} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vcm dir=in}
L 4 -100 180 -80 180 {}
T {vcm} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=p1 dir=in}
L 4 -100 200 -80 200 {}
T {p1} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=p2 dir=in}
L 4 -100 220 -80 220 {}
T {p2} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vdd dir=inout}
L 4 -100 240 -80 240 {}
T {vdd} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=vss dir=inout}
L 4 -100 260 -80 260 {}
T {vss} -75 254 0 0 0.2 0.2 {}
T {@symname} -20 -30 0 0 0.3 0.3 {}
T {@name} 20 -30 0 0 0.2 0.2 {}
