v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator core} -1200 -200 0 0 0.4 0.4 {}
C {iopin.sym} -1100 0 0 0 {name=p1 lab=sump}
C {iopin.sym} -1100 40 0 0 {name=p2 lab=sumn}
C {opin.sym} -1100 80 0 0 {name=p3 lab=outp}
C {opin.sym} -1100 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -1100 160 0 0 {name=p5 lab=fbp}
C {iopin.sym} -1100 200 0 0 {name=p6 lab=fbn}
C {opin.sym} -1100 240 0 0 {name=p7 lab=cmo1}
C {opin.sym} -1100 280 0 0 {name=p8 lab=cmo2}
C {ipin.sym} -1100 320 0 0 {name=p9 lab=cmi1}
C {ipin.sym} -1100 360 0 0 {name=p10 lab=cmi2}
C {ipin.sym} -1100 400 0 0 {name=p11 lab=vcm}
C {ipin.sym} -1100 440 0 0 {name=p12 lab=p1}
C {ipin.sym} -1100 480 0 0 {name=p13 lab=p2}
C {iopin.sym} -1100 520 0 0 {name=p14 lab=ib}
C {iopin.sym} -1100 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -1100 600 0 0 {name=p16 lab=vss}
T {Op-amp, shared with the other four integrators} -700 -120 0 0 0.3 0.3 {}
T {sump drives inn, so outp rises when sump falls} -700 -90 0 0 0.15 0.15 {}
C {xschem/opamp.sym} -500 0 0 0 {name=xop}
C {lab_pin.sym} -600 0 0 0 {name=l1 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -600 20 0 0 {name=l2 sig_type=std_logic lab=sump}
C {lab_pin.sym} -600 40 0 0 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 60 0 0 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} -600 80 0 0 {name=l5 sig_type=std_logic lab=o1p}
C {lab_pin.sym} -600 100 0 0 {name=l6 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -600 120 0 0 {name=l7 sig_type=std_logic lab=cmi1}
C {lab_pin.sym} -600 140 0 0 {name=l8 sig_type=std_logic lab=cmi2}
C {lab_pin.sym} -600 160 0 0 {name=l9 sig_type=std_logic lab=r1}
C {lab_pin.sym} -600 180 0 0 {name=l10 sig_type=std_logic lab=g1}
C {lab_pin.sym} -600 200 0 0 {name=l11 sig_type=std_logic lab=g2}
C {lab_pin.sym} -600 220 0 0 {name=l12 sig_type=std_logic lab=ib}
C {lab_pin.sym} -600 240 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 260 0 0 {name=l14 sig_type=std_logic lab=vss}
T {Common-mode feedback, its outputs split from the op-amp's control inputs} -100 -120 0 0 0.3 0.3 {}
C {xschem/cmfb.sym} 100 0 0 0 {name=xcm}
C {lab_pin.sym} 0 0 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 20 0 0 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 40 0 0 {name=l17 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 0 60 0 0 {name=l18 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 0 80 0 0 {name=l19 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 0 100 0 0 {name=l20 sig_type=std_logic lab=cmo2}
C {lab_pin.sym} 0 120 0 0 {name=l21 sig_type=std_logic lab=r1}
C {lab_pin.sym} 0 140 0 0 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 160 0 0 {name=l23 sig_type=std_logic lab=g2}
C {lab_pin.sym} 0 180 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 200 0 0 {name=l25 sig_type=std_logic lab=p1}
C {lab_pin.sym} 0 220 0 0 {name=l26 sig_type=std_logic lab=p2}
C {lab_pin.sym} 0 240 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Integrating array, 13 units and a fractional plate a side, 3.487 pF with its drawn wiring} -700 500 0 0 0.3 0.3 {}
T {Top plates on the summing nodes, bottom plates on fbp and fbn apart from the outputs} -700 530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -700 700 0 0 {name=Cp1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -700 670 0 0 {name=l29 sig_type=std_logic lab=sump}
C {lab_pin.sym} -700 730 0 0 {name=l30 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} -500 700 0 0 {name=Cp2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -500 670 0 0 {name=l31 sig_type=std_logic lab=sump}
C {lab_pin.sym} -500 730 0 0 {name=l32 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} -300 700 0 0 {name=Cp3 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -300 670 0 0 {name=l33 sig_type=std_logic lab=sump}
C {lab_pin.sym} -300 730 0 0 {name=l34 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} -100 700 0 0 {name=Cp4 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -100 670 0 0 {name=l35 sig_type=std_logic lab=sump}
C {lab_pin.sym} -100 730 0 0 {name=l36 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=Cp5 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l37 sig_type=std_logic lab=sump}
C {lab_pin.sym} 100 730 0 0 {name=l38 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=Cp6 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l39 sig_type=std_logic lab=sump}
C {lab_pin.sym} 300 730 0 0 {name=l40 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=Cp7 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l41 sig_type=std_logic lab=sump}
C {lab_pin.sym} 500 730 0 0 {name=l42 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=Cp8 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l43 sig_type=std_logic lab=sump}
C {lab_pin.sym} 700 730 0 0 {name=l44 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=Cp9 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l45 sig_type=std_logic lab=sump}
C {lab_pin.sym} 900 730 0 0 {name=l46 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=Cp10 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l47 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1100 730 0 0 {name=l48 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 1300 700 0 0 {name=Cp11 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 670 0 0 {name=l49 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1300 730 0 0 {name=l50 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=Cp12 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l51 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1500 730 0 0 {name=l52 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 1700 700 0 0 {name=Cp13 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l53 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1700 730 0 0 {name=l54 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 1900 700 0 0 {name=Cpfraction model=cap_cmim w=8.960u l=8.965u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l55 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1900 730 0 0 {name=l56 sig_type=std_logic lab=fbp}
T {Fractional unit, 0.4769 of a unit: the drawn array adds 42 fF from fbp to sump} 1840 750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -700 1000 0 0 {name=Cn1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -700 970 0 0 {name=l57 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -700 1030 0 0 {name=l58 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} -500 1000 0 0 {name=Cn2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -500 970 0 0 {name=l59 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -500 1030 0 0 {name=l60 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} -300 1000 0 0 {name=Cn3 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -300 970 0 0 {name=l61 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -300 1030 0 0 {name=l62 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} -100 1000 0 0 {name=Cn4 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} -100 970 0 0 {name=l63 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -100 1030 0 0 {name=l64 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=Cn5 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l65 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 100 1030 0 0 {name=l66 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=Cn6 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l67 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 300 1030 0 0 {name=l68 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=Cn7 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l69 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 500 1030 0 0 {name=l70 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 700 1000 0 0 {name=Cn8 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 700 970 0 0 {name=l71 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 700 1030 0 0 {name=l72 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=Cn9 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l73 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 900 1030 0 0 {name=l74 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=Cn10 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l75 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1100 1030 0 0 {name=l76 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=Cn11 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l77 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1300 1030 0 0 {name=l78 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=Cn12 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l79 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1500 1030 0 0 {name=l80 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1700 1000 0 0 {name=Cn13 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l81 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1700 1030 0 0 {name=l82 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1900 1000 0 0 {name=Cnfraction model=cap_cmim w=8.960u l=8.965u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=l83 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1900 1030 0 0 {name=l84 sig_type=std_logic lab=fbn}
T {Fractional unit, 0.4769 of a unit: the drawn array adds 42 fF from fbp to sump} 1840 1050 0 0 0.15 0.15 {}
