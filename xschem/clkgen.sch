v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping two-phase clock generator} -800 -200 0 0 0.4 0.4 {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=clk}
C {opin.sym} -800 100 0 0 {name=p2 lab=p1}
C {opin.sym} -800 200 0 0 {name=p3 lab=p1d}
C {opin.sym} -800 300 0 0 {name=p4 lab=p2}
C {opin.sym} -800 400 0 0 {name=p5 lab=p2d}
C {opin.sym} -800 450 0 0 {name=p8 lab=s1}
C {opin.sym} -800 475 0 0 {name=p9 lab=s2}
C {iopin.sym} -800 500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 600 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=split}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Input inverter: small, so clk sees about 3 fF. Both phases start from its edge, which makes the skew less sensitive to clk's slew} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=split}
C {lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {Input inverter pull-up, twice the NMOS} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 1020 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l11 sig_type=std_logic lab=split}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Phase 1 side of the splitter. Its delay is matched by the pass gate on the phase 2 side} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l14 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=split}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {Phase 1 side, twice the NMOS} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MN5 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l137 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 -370 0 0 {name=l138 sig_type=std_logic lab=split}
C {lab_pin.sym} -20 -400 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l140 sig_type=std_logic lab=vss}
T {Phase 2 side of the splitter, a pass gate always on. 0.9 um gives the phase 1 inverter's delay within 1 ps at tt} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MP5 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l141 sig_type=std_logic lab=split}
C {lab_pin.sym} 520 -370 0 0 {name=l142 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 480 -400 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -400 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {Pass gate PMOS, twice the NMOS as in the inverter it matches} 560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 2020 30 0 0 {name=l18 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 1980 0 0 0 {name=l19 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Gate pull-down, doubled for the series stack. Sized with the taper to hold the window at ss} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MN4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 2520 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l23 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Gate pull-down, doubled for the series stack. Sized with the taper to hold the window at ss} 2560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l26 sig_type=std_logic lab=gate1}
C {lab_pin.sym} -20 400 0 0 {name=l27 sig_type=std_logic lab=clkt}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {Gate pull-up, one of two in parallel} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MP4 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 430 0 0 {name=l30 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 480 400 0 0 {name=l31 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 520 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {Gate pull-up, one of two in parallel} 560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN6 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l33 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1020 430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l35 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1020 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {First taper stage} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP6 w=10u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 430 0 0 {name=l38 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 1480 400 0 0 {name=l39 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1520 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {First taper stage, 2.5 times the NMOS} 1560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MN7 w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l41 sig_type=std_logic lab=predrive1}
C {lab_pin.sym} 2020 430 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l43 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 2020 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Second taper stage, about five times the first} 2060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MP7 w=50u l=0.13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 430 0 0 {name=l46 sig_type=std_logic lab=predrive1}
C {lab_pin.sym} 2480 400 0 0 {name=l47 sig_type=std_logic lab=buffer1}
C {lab_pin.sym} 2520 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {Second taper stage, 2.5 times the NMOS} 2560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN8 w=96u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 830 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l51 sig_type=std_logic lab=predrive1}
C {lab_pin.sym} 20 800 0 0 {name=l52 sig_type=std_logic lab=vss}
T {Output pull-down: 0.11 ns edges into 3 pF at tt, 0.19 ns at ss_hot} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MP8 w=240u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 830 0 0 {name=l54 sig_type=std_logic lab=p1}
C {lab_pin.sym} 480 800 0 0 {name=l55 sig_type=std_logic lab=predrive1}
C {lab_pin.sym} 520 800 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {Output pull-up, 2.5 times the NMOS for equal edges} 560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MN9 w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l57 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1020 830 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l59 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 800 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Senses p1 at its load. Fanout 4.8 into the driver sets the early-to-delayed gap, 0.15 ns at tt} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MP9 w=50u l=0.13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 830 0 0 {name=l62 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1480 800 0 0 {name=l63 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1520 800 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {Senses p1, 2.5 times the NMOS} 1560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MN12 w=96u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l65 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 2020 830 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l67 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 2020 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {Output pull-down: 0.11 ns edges into 3 pF at tt, 0.19 ns at ss_hot} 2060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MP12 w=240u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 830 0 0 {name=l70 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 2480 800 0 0 {name=l71 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 2520 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {Output pull-up, 2.5 times the NMOS for equal edges} 2560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN13 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l73 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 20 1230 0 0 {name=l74 sig_type=std_logic lab=mid2}
C {lab_pin.sym} -20 1200 0 0 {name=l75 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {Gate pull-down, doubled for the series stack. Sized with the taper to hold the window at ss} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MN14 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l77 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 520 1230 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l79 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 520 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Gate pull-down, doubled for the series stack. Sized with the taper to hold the window at ss} 560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP13 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1230 0 0 {name=l82 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 980 1200 0 0 {name=l83 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 1200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {Gate pull-up, one of two in parallel} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MP14 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1230 0 0 {name=l86 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1480 1200 0 0 {name=l87 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1520 1200 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {Gate pull-up, one of two in parallel} 1560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MN16 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l89 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 2020 1230 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l91 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 2020 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {First taper stage} 2060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MP16 w=10u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 1230 0 0 {name=l94 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 2480 1200 0 0 {name=l95 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 2520 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {First taper stage, 2.5 times the NMOS} 2560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN17 w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l97 sig_type=std_logic lab=predrive2}
C {lab_pin.sym} 20 1630 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l99 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 20 1600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {Second taper stage, about five times the first} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=MP17 w=50u l=0.13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1630 0 0 {name=l102 sig_type=std_logic lab=predrive2}
C {lab_pin.sym} 480 1600 0 0 {name=l103 sig_type=std_logic lab=buffer2}
C {lab_pin.sym} 520 1600 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {Second taper stage, 2.5 times the NMOS} 560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MN18 w=96u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l105 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 1630 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1600 0 0 {name=l107 sig_type=std_logic lab=predrive2}
C {lab_pin.sym} 1020 1600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {Output pull-down: 0.11 ns edges into 3 pF at tt, 0.19 ns at ss_hot} 1060 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MP18 w=240u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1630 0 0 {name=l110 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1480 1600 0 0 {name=l111 sig_type=std_logic lab=predrive2}
C {lab_pin.sym} 1520 1600 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {Output pull-up, 2.5 times the NMOS for equal edges} 1560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MN19 w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l113 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 2020 1630 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1600 0 0 {name=l115 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2020 1600 0 0 {name=l116 sig_type=std_logic lab=vss}
T {Senses p2 at its load. Fanout 4.8 into the driver sets the early-to-delayed gap, 0.15 ns at tt} 2060 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=MP19 w=50u l=0.13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 1630 0 0 {name=l118 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 2480 1600 0 0 {name=l119 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2520 1600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {Senses p2, 2.5 times the NMOS} 2560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN22 w=96u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l121 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 20 2030 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l123 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 20 2000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {Output pull-down: 0.11 ns edges into 3 pF at tt, 0.19 ns at ss_hot} 60 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MP22 w=240u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2030 0 0 {name=l126 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 480 2000 0 0 {name=l127 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 520 2000 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {Output pull-up, 2.5 times the NMOS for equal edges} 560 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=C1 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l129 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1000 2030 0 0 {name=l130 sig_type=std_logic lab=vss}
T {Estimated driver-to-bus wiring} 1060 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=C2 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l131 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1500 2030 0 0 {name=l132 sig_type=std_logic lab=vss}
T {Estimated driver-to-bus wiring} 1560 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2000 0 0 {name=C3 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=l133 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2000 2030 0 0 {name=l134 sig_type=std_logic lab=vss}
T {Estimated driver-to-bus wiring} 2060 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 2000 0 0 {name=C4 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2500 1970 0 0 {name=l135 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 2500 2030 0 0 {name=l136 sig_type=std_logic lab=vss}
T {Estimated driver-to-bus wiring} 2560 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNS1a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=ls1 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 20 2430 0 0 {name=ls2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=ls3 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 20 2400 0 0 {name=ls4 sig_type=std_logic lab=vss}
T {ADC phase buffer input, about 8 fF on p1d} 60 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=MPS1a w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=ls5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2430 0 0 {name=ls6 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 480 2400 0 0 {name=ls7 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 520 2400 0 0 {name=ls8 sig_type=std_logic lab=vdd}
T {2.5 times the NMOS} 560 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=MNS1b w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=ls9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 2430 0 0 {name=ls10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2400 0 0 {name=ls11 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1020 2400 0 0 {name=ls12 sig_type=std_logic lab=vss}
T {Drives four ADC switch gates, about 0.3 pF} 1060 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MPS1b w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=ls13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2430 0 0 {name=ls14 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1480 2400 0 0 {name=ls15 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1520 2400 0 0 {name=ls16 sig_type=std_logic lab=vdd}
T {2.5 times the NMOS for equal edges} 1560 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNS2a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=ls17 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 20 2830 0 0 {name=ls18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=ls19 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 20 2800 0 0 {name=ls20 sig_type=std_logic lab=vss}
T {ADC phase buffer input, about 8 fF on p2d} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2800 0 0 {name=MPS2a w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=ls21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2830 0 0 {name=ls22 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 480 2800 0 0 {name=ls23 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 520 2800 0 0 {name=ls24 sig_type=std_logic lab=vdd}
T {2.5 times the NMOS} 560 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2800 0 0 {name=MNS2b w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=ls25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 2830 0 0 {name=ls26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2800 0 0 {name=ls27 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1020 2800 0 0 {name=ls28 sig_type=std_logic lab=vss}
T {Drives four ADC switch gates, about 0.3 pF} 1060 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2800 0 0 {name=MPS2b w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 0 {name=ls29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2830 0 0 {name=ls30 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 2800 0 0 {name=ls31 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1520 2800 0 0 {name=ls32 sig_type=std_logic lab=vdd}
T {2.5 times the NMOS for equal edges} 1560 2780 0 0 0.2 0.2 {}
