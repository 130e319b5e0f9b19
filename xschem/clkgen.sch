v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping two-phase clock generator with input phases} -800 -200 0 0 0.4 0.4 {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=clk}
C {opin.sym} -800 100 0 0 {name=p2 lab=p1}
C {opin.sym} -800 200 0 0 {name=p3 lab=p1d}
C {opin.sym} -800 300 0 0 {name=p4 lab=p2}
C {opin.sym} -800 400 0 0 {name=p5 lab=p2d}
C {opin.sym} -800 420 0 0 {name=p10 lab=p1in}
C {opin.sym} -800 435 0 0 {name=p11 lab=p2in}
C {opin.sym} -800 450 0 0 {name=p8 lab=s1}
C {opin.sym} -800 475 0 0 {name=p9 lab=s2}
C {iopin.sym} -800 500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 600 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=split}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk_delayed}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Network splitter input, on the delayed clock. Small, so the delay line's last inverter sees about 3 fF} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=split}
C {lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=clk_delayed}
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
T {Delay line: two identical RC stages on clk} 0 3050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MND1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=ln1 sig_type=std_logic lab=delay_drive1}
C {lab_pin.sym} 20 3230 0 0 {name=ln2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3200 0 0 {name=ln3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 3200 0 0 {name=ln4 sig_type=std_logic lab=vss}
T {Drives the first stage, the same as the second stage's driver so both edges see one NMOS and one PMOS} 60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3200 0 0 {name=MPD1 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=ln5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3230 0 0 {name=ln6 sig_type=std_logic lab=delay_drive1}
C {lab_pin.sym} 480 3200 0 0 {name=ln7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 3200 0 0 {name=ln8 sig_type=std_logic lab=vdd}
T {Twice the NMOS, as in both sensing inverters} 560 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3200 0 0 {name=RD1 w=1u l=33.5u m=1 b=0 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1000 3170 0 0 {name=ln9 sig_type=std_logic lab=delay_drive1}
C {lab_pin.sym} 1000 3230 0 0 {name=ln10 sig_type=std_logic lab=delay_node1}
T {Stage resistor. rppd spreads 10 % at the passive corners, the least of the kit's resistors} 1060 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3200 0 0 {name=CD1 model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3170 0 0 {name=ln11 sig_type=std_logic lab=delay_node1}
C {lab_pin.sym} 1500 3230 0 0 {name=ln12 sig_type=std_logic lab=vss}
T {MIM part of the stage capacitor, about half of it} 1560 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=MND1C w=4u l=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=ln13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3230 0 0 {name=ln14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 3200 0 0 {name=ln15 sig_type=std_logic lab=delay_node1}
C {lab_pin.sym} 2020 3200 0 0 {name=ln16 sig_type=std_logic lab=vss}
T {Gate part of the stage capacitor. Its oxide is 4 % thicker at ss and thinner at ff, against the MIM and rppd, which cuts the hold's corner spread} 2060 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3200 0 0 {name=MPD1C w=4u l=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3170 0 0 {name=ln17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 3230 0 0 {name=ln18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 3200 0 0 {name=ln19 sig_type=std_logic lab=delay_node1}
C {lab_pin.sym} 2520 3200 0 0 {name=ln20 sig_type=std_logic lab=vdd}
T {Gate capacitor to vdd, so the gate part holds on both ends of the swing} 2560 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MND2 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=ln21 sig_type=std_logic lab=delay_drive2}
C {lab_pin.sym} 20 3630 0 0 {name=ln22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3600 0 0 {name=ln23 sig_type=std_logic lab=delay_node1}
C {lab_pin.sym} 20 3600 0 0 {name=ln24 sig_type=std_logic lab=vss}
T {Senses the first stage and drives the second, which sees the same driver as the first} 60 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3600 0 0 {name=MPD2 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3570 0 0 {name=ln25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3630 0 0 {name=ln26 sig_type=std_logic lab=delay_drive2}
C {lab_pin.sym} 480 3600 0 0 {name=ln27 sig_type=std_logic lab=delay_node1}
C {lab_pin.sym} 520 3600 0 0 {name=ln28 sig_type=std_logic lab=vdd}
T {Twice the NMOS, as in the other sensing inverter} 560 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 3600 0 0 {name=RD2 w=1u l=33.5u m=1 b=0 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1000 3570 0 0 {name=ln29 sig_type=std_logic lab=delay_drive2}
C {lab_pin.sym} 1000 3630 0 0 {name=ln30 sig_type=std_logic lab=delay_node2}
T {Stage resistor, the same as the first stage's} 1060 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3600 0 0 {name=CD2 model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3570 0 0 {name=ln31 sig_type=std_logic lab=delay_node2}
C {lab_pin.sym} 1500 3630 0 0 {name=ln32 sig_type=std_logic lab=vss}
T {MIM part of the stage capacitor, the same as the first stage's} 1560 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=MND2C w=4u l=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=ln33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3630 0 0 {name=ln34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 3600 0 0 {name=ln35 sig_type=std_logic lab=delay_node2}
C {lab_pin.sym} 2020 3600 0 0 {name=ln36 sig_type=std_logic lab=vss}
T {Gate part of the stage capacitor, the same as the first stage's} 2060 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3600 0 0 {name=MPD2C w=4u l=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3570 0 0 {name=ln37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 3630 0 0 {name=ln38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 3600 0 0 {name=ln39 sig_type=std_logic lab=delay_node2}
C {lab_pin.sym} 2520 3600 0 0 {name=ln40 sig_type=std_logic lab=vdd}
T {Gate capacitor to vdd, the same as the first stage's} 2560 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MND3 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=ln41 sig_type=std_logic lab=delay_sense}
C {lab_pin.sym} 20 4030 0 0 {name=ln42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 4000 0 0 {name=ln43 sig_type=std_logic lab=delay_node2}
C {lab_pin.sym} 20 4000 0 0 {name=ln44 sig_type=std_logic lab=vss}
T {Senses the second stage, the same as the first stage's sensing inverter} 60 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 4000 0 0 {name=MPD3 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3970 0 0 {name=ln45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 4030 0 0 {name=ln46 sig_type=std_logic lab=delay_sense}
C {lab_pin.sym} 480 4000 0 0 {name=ln47 sig_type=std_logic lab=delay_node2}
C {lab_pin.sym} 520 4000 0 0 {name=ln48 sig_type=std_logic lab=vdd}
T {Twice the NMOS, as in the first stage's sensing inverter} 560 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4000 0 0 {name=MND4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3970 0 0 {name=ln49 sig_type=std_logic lab=clk_delayed}
C {lab_pin.sym} 1020 4030 0 0 {name=ln50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 4000 0 0 {name=ln51 sig_type=std_logic lab=delay_sense}
C {lab_pin.sym} 1020 4000 0 0 {name=ln52 sig_type=std_logic lab=vss}
T {Restores the polarity and drives the network splitter} 1060 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4000 0 0 {name=MPD4 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 0 {name=ln53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 4030 0 0 {name=ln54 sig_type=std_logic lab=clk_delayed}
C {lab_pin.sym} 1480 4000 0 0 {name=ln55 sig_type=std_logic lab=delay_sense}
C {lab_pin.sym} 1520 4000 0 0 {name=ln56 sig_type=std_logic lab=vdd}
T {8u sets the rising delay to the falling one within tens of ps at every corner, so the duty and the windows stay} 1560 3980 0 0 0.2 0.2 {}
T {Input splitter on the undelayed clk} 0 4450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MNI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4570 0 0 {name=ln57 sig_type=std_logic lab=input_split}
C {lab_pin.sym} 20 4630 0 0 {name=ln58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 4600 0 0 {name=ln59 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 4600 0 0 {name=ln60 sig_type=std_logic lab=vss}
T {Input splitter's inverter, a copy of the network splitter's so that both paths match} 60 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 4600 0 0 {name=MPI1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 4570 0 0 {name=ln61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 4630 0 0 {name=ln62 sig_type=std_logic lab=input_split}
C {lab_pin.sym} 480 4600 0 0 {name=ln63 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 4600 0 0 {name=ln64 sig_type=std_logic lab=vdd}
T {Twice the NMOS} 560 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4600 0 0 {name=MNI2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4570 0 0 {name=ln65 sig_type=std_logic lab=input_clkt}
C {lab_pin.sym} 1020 4630 0 0 {name=ln66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 4600 0 0 {name=ln67 sig_type=std_logic lab=input_split}
C {lab_pin.sym} 1020 4600 0 0 {name=ln68 sig_type=std_logic lab=vss}
T {Phase 1 side, a copy of the network splitter's} 1060 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4600 0 0 {name=MPI2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4570 0 0 {name=ln69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 4630 0 0 {name=ln70 sig_type=std_logic lab=input_clkt}
C {lab_pin.sym} 1480 4600 0 0 {name=ln71 sig_type=std_logic lab=input_split}
C {lab_pin.sym} 1520 4600 0 0 {name=ln72 sig_type=std_logic lab=vdd}
T {Phase 1 side, twice the NMOS} 1560 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5000 0 0 {name=MNI3 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4970 0 0 {name=ln73 sig_type=std_logic lab=input_clkb}
C {lab_pin.sym} 20 5030 0 0 {name=ln74 sig_type=std_logic lab=input_split}
C {lab_pin.sym} -20 5000 0 0 {name=ln75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5000 0 0 {name=ln76 sig_type=std_logic lab=vss}
T {Phase 2 side, a pass gate always on, matched to the phase 1 inverter as in the network splitter} 60 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 5000 0 0 {name=MPI3 w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 4970 0 0 {name=ln77 sig_type=std_logic lab=input_split}
C {lab_pin.sym} 520 5030 0 0 {name=ln78 sig_type=std_logic lab=input_clkb}
C {lab_pin.sym} 480 5000 0 0 {name=ln79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 5000 0 0 {name=ln80 sig_type=std_logic lab=vdd}
T {Pass gate PMOS, twice the NMOS} 560 4980 0 0 0.2 0.2 {}
T {Input phase 1: clkt AND p1, falling at clk's fall} 0 5450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5600 0 0 {name=MNG1A w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5570 0 0 {name=ln81 sig_type=std_logic lab=input_gate1}
C {lab_pin.sym} 20 5630 0 0 {name=ln82 sig_type=std_logic lab=input_mid1}
C {lab_pin.sym} -20 5600 0 0 {name=ln83 sig_type=std_logic lab=input_clkt}
C {lab_pin.sym} 20 5600 0 0 {name=ln84 sig_type=std_logic lab=vss}
T {NAND pull-down on the undelayed clock, whose edge ends the input's transfer} 60 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5600 0 0 {name=MNG1B w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5570 0 0 {name=ln85 sig_type=std_logic lab=input_mid1}
C {lab_pin.sym} 520 5630 0 0 {name=ln86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 5600 0 0 {name=ln87 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 5600 0 0 {name=ln88 sig_type=std_logic lab=vss}
T {NAND pull-down on p1, so the input phase rises only once p1 has, after p2d has fallen} 560 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5600 0 0 {name=MPG1A w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5570 0 0 {name=ln89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 5630 0 0 {name=ln90 sig_type=std_logic lab=input_gate1}
C {lab_pin.sym} 980 5600 0 0 {name=ln91 sig_type=std_logic lab=input_clkt}
C {lab_pin.sym} 1020 5600 0 0 {name=ln92 sig_type=std_logic lab=vdd}
T {NAND pull-up, one of two in parallel, as in the network phases' gate} 1060 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5600 0 0 {name=MPG1B w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 5570 0 0 {name=ln93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 5630 0 0 {name=ln94 sig_type=std_logic lab=input_gate1}
C {lab_pin.sym} 1480 5600 0 0 {name=ln95 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1520 5600 0 0 {name=ln96 sig_type=std_logic lab=vdd}
T {NAND pull-up, one of two in parallel} 1560 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6000 0 0 {name=MNB1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 0 {name=ln97 sig_type=std_logic lab=input_buffer1}
C {lab_pin.sym} 20 6030 0 0 {name=ln98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 6000 0 0 {name=ln99 sig_type=std_logic lab=input_gate1}
C {lab_pin.sym} 20 6000 0 0 {name=ln100 sig_type=std_logic lab=vss}
T {First taper stage, as in the network phases} 60 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 6000 0 0 {name=MPB1 w=10u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 5970 0 0 {name=ln101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 6030 0 0 {name=ln102 sig_type=std_logic lab=input_buffer1}
C {lab_pin.sym} 480 6000 0 0 {name=ln103 sig_type=std_logic lab=input_gate1}
C {lab_pin.sym} 520 6000 0 0 {name=ln104 sig_type=std_logic lab=vdd}
T {First taper stage, 2.5 times the NMOS} 560 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 6000 0 0 {name=MNP1 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5970 0 0 {name=ln105 sig_type=std_logic lab=input_predrive1}
C {lab_pin.sym} 1020 6030 0 0 {name=ln106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 6000 0 0 {name=ln107 sig_type=std_logic lab=input_buffer1}
C {lab_pin.sym} 1020 6000 0 0 {name=ln108 sig_type=std_logic lab=vss}
T {Second taper stage, three times the first} 1060 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 6000 0 0 {name=MPP1 w=30u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 5970 0 0 {name=ln109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 6030 0 0 {name=ln110 sig_type=std_logic lab=input_predrive1}
C {lab_pin.sym} 1480 6000 0 0 {name=ln111 sig_type=std_logic lab=input_buffer1}
C {lab_pin.sym} 1520 6000 0 0 {name=ln112 sig_type=std_logic lab=vdd}
T {Second taper stage, 2.5 times the NMOS} 1560 5980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6400 0 0 {name=MNO1 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6370 0 0 {name=ln113 sig_type=std_logic lab=p1in}
C {lab_pin.sym} 20 6430 0 0 {name=ln114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 6400 0 0 {name=ln115 sig_type=std_logic lab=input_predrive1}
C {lab_pin.sym} 20 6400 0 0 {name=ln116 sig_type=std_logic lab=vss}
T {Output pull-down into about 0.4 pF, 8 input top switches and vcm's dummy inverter. Its fall is the input's sampling edge} 60 6380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 6400 0 0 {name=MPO1 w=100u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 6370 0 0 {name=ln117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 6430 0 0 {name=ln118 sig_type=std_logic lab=p1in}
C {lab_pin.sym} 480 6400 0 0 {name=ln119 sig_type=std_logic lab=input_predrive1}
C {lab_pin.sym} 520 6400 0 0 {name=ln120 sig_type=std_logic lab=vdd}
T {Output pull-up, 2.5 times the NMOS} 560 6380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 6400 0 0 {name=CI1 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 6370 0 0 {name=ln121 sig_type=std_logic lab=p1in}
C {lab_pin.sym} 1000 6430 0 0 {name=ln122 sig_type=std_logic lab=vss}
T {Estimated driver-to-bus wiring} 1060 6380 0 0 0.2 0.2 {}
T {Input phase 2: clkb AND p2, falling at clk's rise} 0 6850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7000 0 0 {name=MNG2A w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6970 0 0 {name=ln123 sig_type=std_logic lab=input_gate2}
C {lab_pin.sym} 20 7030 0 0 {name=ln124 sig_type=std_logic lab=input_mid2}
C {lab_pin.sym} -20 7000 0 0 {name=ln125 sig_type=std_logic lab=input_clkb}
C {lab_pin.sym} 20 7000 0 0 {name=ln126 sig_type=std_logic lab=vss}
T {NAND pull-down on the undelayed clock, whose edge ends the input's transfer} 60 6980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 7000 0 0 {name=MNG2B w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 6970 0 0 {name=ln127 sig_type=std_logic lab=input_mid2}
C {lab_pin.sym} 520 7030 0 0 {name=ln128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 7000 0 0 {name=ln129 sig_type=std_logic lab=p2}
C {lab_pin.sym} 520 7000 0 0 {name=ln130 sig_type=std_logic lab=vss}
T {NAND pull-down on p2, so the input phase rises only once p2 has, after p1d has fallen} 560 6980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 7000 0 0 {name=MPG2A w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 6970 0 0 {name=ln131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 7030 0 0 {name=ln132 sig_type=std_logic lab=input_gate2}
C {lab_pin.sym} 980 7000 0 0 {name=ln133 sig_type=std_logic lab=input_clkb}
C {lab_pin.sym} 1020 7000 0 0 {name=ln134 sig_type=std_logic lab=vdd}
T {NAND pull-up, one of two in parallel, as in the network phases' gate} 1060 6980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 7000 0 0 {name=MPG2B w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 6970 0 0 {name=ln135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 7030 0 0 {name=ln136 sig_type=std_logic lab=input_gate2}
C {lab_pin.sym} 1480 7000 0 0 {name=ln137 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1520 7000 0 0 {name=ln138 sig_type=std_logic lab=vdd}
T {NAND pull-up, one of two in parallel} 1560 6980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7400 0 0 {name=MNB2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7370 0 0 {name=ln139 sig_type=std_logic lab=input_buffer2}
C {lab_pin.sym} 20 7430 0 0 {name=ln140 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 7400 0 0 {name=ln141 sig_type=std_logic lab=input_gate2}
C {lab_pin.sym} 20 7400 0 0 {name=ln142 sig_type=std_logic lab=vss}
T {First taper stage, as in the network phases} 60 7380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 7400 0 0 {name=MPB2 w=10u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 7370 0 0 {name=ln143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 7430 0 0 {name=ln144 sig_type=std_logic lab=input_buffer2}
C {lab_pin.sym} 480 7400 0 0 {name=ln145 sig_type=std_logic lab=input_gate2}
C {lab_pin.sym} 520 7400 0 0 {name=ln146 sig_type=std_logic lab=vdd}
T {First taper stage, 2.5 times the NMOS} 560 7380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 7400 0 0 {name=MNP2 w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 7370 0 0 {name=ln147 sig_type=std_logic lab=input_predrive2}
C {lab_pin.sym} 1020 7430 0 0 {name=ln148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 7400 0 0 {name=ln149 sig_type=std_logic lab=input_buffer2}
C {lab_pin.sym} 1020 7400 0 0 {name=ln150 sig_type=std_logic lab=vss}
T {Second taper stage, three times the first} 1060 7380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 7400 0 0 {name=MPP2 w=30u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 7370 0 0 {name=ln151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 7430 0 0 {name=ln152 sig_type=std_logic lab=input_predrive2}
C {lab_pin.sym} 1480 7400 0 0 {name=ln153 sig_type=std_logic lab=input_buffer2}
C {lab_pin.sym} 1520 7400 0 0 {name=ln154 sig_type=std_logic lab=vdd}
T {Second taper stage, 2.5 times the NMOS} 1560 7380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7800 0 0 {name=MNO2 w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7770 0 0 {name=ln155 sig_type=std_logic lab=p2in}
C {lab_pin.sym} 20 7830 0 0 {name=ln156 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 7800 0 0 {name=ln157 sig_type=std_logic lab=input_predrive2}
C {lab_pin.sym} 20 7800 0 0 {name=ln158 sig_type=std_logic lab=vss}
T {Output pull-down into about 0.4 pF, 8 input top switches and vcm's dummy inverter. Its fall is the input's sampling edge} 60 7780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 7800 0 0 {name=MPO2 w=100u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 7770 0 0 {name=ln159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 7830 0 0 {name=ln160 sig_type=std_logic lab=p2in}
C {lab_pin.sym} 480 7800 0 0 {name=ln161 sig_type=std_logic lab=input_predrive2}
C {lab_pin.sym} 520 7800 0 0 {name=ln162 sig_type=std_logic lab=vdd}
T {Output pull-up, 2.5 times the NMOS} 560 7780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 7800 0 0 {name=CI2 C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 7770 0 0 {name=ln163 sig_type=std_logic lab=p2in}
C {lab_pin.sym} 1000 7830 0 0 {name=ln164 sig_type=std_logic lab=vss}
T {Estimated driver-to-bus wiring} 1060 7780 0 0 0.2 0.2 {}
