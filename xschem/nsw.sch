v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 20 um in eight fingers at L 0.25 um: about 120 ohm at tt and 275 ohm at both ss corners passing 0.45 V. At minimum L the cold, slow threshold gave 1.35 kohm per 10 um at ss_cold} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=d}
C {iopin.sym} 20 30 0 0 {name=p2 lab=s}
C {ipin.sym} -20 0 0 0 {name=p3 lab=g}
C {iopin.sym} 20 0 0 0 {name=p4 lab=vss}
