* sawladder ladder

* Bottom plate switches
* Join the plate to a on phase ga and to b on phase gb. One nsw (about 275 ohm at ss) serves a
* plate under 1 pF, and plates of 1 pF or more take two in parallel.
.subckt bottom_switch bottom a b ga gb vss
xa bottom a ga vss nsw
xb bottom b gb vss nsw
.ends bottom_switch

.subckt bottom_switch_wide bottom a b ga gb vss
xa1 bottom a ga vss nsw
xa2 bottom a ga vss nsw
xb1 bottom b gb vss nsw
xb2 bottom b gb vss nsw
.ends bottom_switch_wide

* Top plate switches
* Every switched branch of an integrator shares one top node for each transfer phase. The
* summing side carries up to 3.4 pF of plates at once, so it is two nsw wide. The vcm side is
* two nsw wide too, as it is in series with the bottom switch while the largest branch (e23,
* 2.2 pF) samples, and one nsw left that branch at 0.71 ns at ss_hot against 0.6 ns.
.subckt top_switch top sum vcm gsum gvcm vss
xsum1 top sum gsum vss nsw
xsum2 top sum gsum vss nsw
xvcm1 top vcm gvcm vss nsw
xvcm2 top vcm gvcm vss nsw
.ends top_switch

* Input top plate switches
* The input twins' top plates leave the summing node and vcm on the input phases, which fall at
* the clock's edges, several ns before the early phases. One nsw a side serves their 0.32 pF.
.subckt input_top_switch top sum vcm gsum gvcm vss
xsum top sum gsum vss nsw
xvcm top vcm gvcm vss nsw
.ends input_top_switch

* Wire load estimates
* Metal2 at 0.2 um width has 18.18 aF/um2 and 34.8 aF/um of fringe in the kit's Magic
* extraction rules (defaultareacap, defaultperimeter), about 0.073 fF per um of wire.
* A summing node runs about 200 um (15 fF), an output about 400 um across the array (30 fF).
.subckt wire_sum node vss
xw node vss cparasitic c=15f
.ends wire_sum

.subckt wire_output node vss
xw node vss cparasitic c=30f
.ends wire_output

* Integrator surround
* The top plate switches of both phases, the weak reset switch and the output wire load, which
* every integrator has around its op-amp, drawn or not.
.subckt integrator_surround sump sumn outp outn topap topan topbp topbn vcm p1 p2 rst vss

* Top plates transferring on phase 1
xtap topap sump vcm p1 p2 vss top_switch
xtan topan sumn vcm p1 p2 vss top_switch

* Top plates transferring on phase 2
xtbp topbp sump vcm p2 p1 vss top_switch
xtbn topbn sumn vcm p2 p1 vss top_switch

* Weak reset across the array
* W 0.15 um L 10 um is about 100 kohm at tt, so the loop at crossover is unchanged while rst is held.
xrp outp rst sump vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
xrn outn rst sumn vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1

* Output wire load
xwop outp vss wire_output
xwon outn vss wire_output
.ends integrator_surround

* Integrator core
* The op-amp, its common-mode feedback, its surround and the summing nodes' wire loads of one
* integrator. v(outp) - v(outn) = A (v(inp) - v(inn)), so sump drives inn and the integrating
* capacitor runs from outp back to sump.
.subckt integrator sump sumn outp outn topap topan topbp topbn vcm p1 p2 rst ib vdd vss
xop sumn sump outp outn o1p o1n cm1 cm2 r1 g1 g2 ib vdd vss opamp
xcm outp outn o1p o1n cm1 cm2 r1 g1 g2 vcm p1 p2 vdd vss cmfb
xsurround sump sumn outp outn topap topan topbp topbn vcm p1 p2 rst vss integrator_surround

* Summing node wire loads
xwsp sump vss wire_sum
xwsn sumn vss wire_sum
.ends integrator

* Drawn integrator core for I3
* intcore holds I3's op-amp, its common-mode feedback and its integrating array. Join the
* array's bottom plates to the outputs and cmfb's outputs to the op-amp's controls here. The
* summing nodes' wires are drawn, so only the output wire estimate stays.
.subckt integrator_drawn sump sumn outp outn topap topan topbp topbn vcm p1 p2 rst ib vdd vss
xcore sump sumn outp outn outp outn cm1 cm2 cm1 cm2 vcm p1 p2 ib vdd vss intcore
xsurround sump sumn outp outn topap topan topbp topbn vcm p1 p2 rst vss integrator_surround
.ends integrator_drawn

* vcm charge compensation
* Each vcm-side switch drops its channel and overlap charge into vcm as it opens and takes it
* back as it closes, and the non-overlap puts every closing 0.3 to 0.4 ns after the openings
* of the other phase. One phase opens 20 top-side nsw (early phase), 2 input top-side nsw (input
* phase) and 30 bottom-side nsw (delayed phase) on vcm. A dummy of the same length with both
* ends on vcm, gated by the inverse of the same phase, closes as they open and opens as they
* close, so it takes the dropped charge at the same edge. Three quarters of the switches' width
* cut the dip on vcm further than half did (the note on vcm's ripple). The dummies and their
* inverters add about 7 pF of switched gate by their area, an estimated 0.4 mW of clock power at
* tt.
.subckt vcm_compensation vcm p1 p1d p2 p2d p1in p2in vdd vss

* Inverse phases
* The early inverters are 0.375 of clkgen's last stage (96 um and 240 um) and drive 300 um of
* dummy against its 800 um of nsw, so their edges keep pace with p1 and p2. The delayed ones
* are 1.5 times wider for 450 um, and the input ones a tenth as wide for 30 um.
xinverse1n inverse1 p1 vss vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1
xinverse1p inverse1 p1 vdd vdd sg13_lv_pmos w=90u l=0.13u ng=15 m=1
xinverse2n inverse2 p2 vss vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1
xinverse2p inverse2 p2 vdd vdd sg13_lv_pmos w=90u l=0.13u ng=15 m=1
xinverse1dn inverse1d p1d vss vss sg13_lv_nmos w=54u l=0.13u ng=9 m=1
xinverse1dp inverse1d p1d vdd vdd sg13_lv_pmos w=135u l=0.13u ng=22 m=1
xinverse2dn inverse2d p2d vss vss sg13_lv_nmos w=54u l=0.13u ng=9 m=1
xinverse2dp inverse2d p2d vdd vdd sg13_lv_pmos w=135u l=0.13u ng=22 m=1
xinverse1in inverse1in p1in vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1
xinverse1ip inverse1in p1in vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 m=1
xinverse2in inverse2in p2in vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 m=1
xinverse2ip inverse2in p2in vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 m=1

* Dummies
* Three quarters of 20 top-side nsw (400 um), of 30 bottom-side nsw (600 um) and of 2 input
* top-side nsw (40 um) a phase.
xdummy1 vcm inverse1 vcm vss sg13_lv_nmos w=300u l=0.25u ng=120 m=1
xdummy2 vcm inverse2 vcm vss sg13_lv_nmos w=300u l=0.25u ng=120 m=1
xdummy1d vcm inverse1d vcm vss sg13_lv_nmos w=450u l=0.25u ng=180 m=1
xdummy2d vcm inverse2d vcm vss sg13_lv_nmos w=450u l=0.25u ng=180 m=1
xdummy1in vcm inverse1in vcm vss sg13_lv_nmos w=30u l=0.25u ng=12 m=1
xdummy2in vcm inverse2in vcm vss sg13_lv_nmos w=30u l=0.25u ng=12 m=1
.ends vcm_compensation

* Ladder
* Odd integrators hold the node voltages V1 V3 V5, even ones the scaled inductor states Y2 Y4.
* Twin a of each switched branch transfers on phase 1, twin b on phase 2. A branch is direct when
* its source's p side feeds the p summing node. Direct delay-free and unswitched branches invert,
* direct delayed branches do not, and crossed ones do the opposite.
.subckt ladder vinp vinn voutp voutn p1 p1d p2 p2d p1in p2in rst ib1 ib2 ib3 ib4 ib5 vcm vdd vss

* Compensate the vcm-side switches
xcompensation vcm p1 p1d p2 p2d p1in p2in vdd vss vcm_compensation

* Integrators
xi1 sum1p sum1n out1p out1n top1ap top1an top1bp top1bn vcm p1 p2 rst ib1 vdd vss integrator
xi2 sum2p sum2n out2p out2n top2ap top2an top2bp top2bn vcm p1 p2 rst ib2 vdd vss integrator
xi3 sum3p sum3n out3p out3n top3ap top3an top3bp top3bn vcm p1 p2 rst ib3 vdd vss integrator_drawn
xi4 sum4p sum4n out4p out4n top4ap top4an top4bp top4bn vcm p1 p2 rst ib4 vdd vss integrator
xi5 sum5p sum5n voutp voutn top5ap top5an top5bp top5bn vcm p1 p2 rst ib5 vdd vss integrator

* Integrating capacitors
* I3's array is drawn inside intcore.
xf1p sum1p out1p vss cap_f1
xf1n sum1n out1n vss cap_f1
xf2p sum2p out2p vss cap_f2
xf2n sum2n out2n vss cap_f2
xf4p sum4p out4p vss cap_f4
xf4n sum4n out4n vss cap_f4
xf5p sum5p voutp vss cap_f5
xf5n sum5n voutn vss cap_f5

* Feedback factor pads
xp1p sum1p vss vss cap_p1
xp1n sum1n vss vss cap_p1
xp2p sum2p vss vss cap_p2
xp2n sum2n vss vss cap_p2
xp3p sum3p vss vss cap_p3
xp3n sum3n vss vss cap_p3
xp4p sum4p vss vss cap_p4
xp4n sum4n vss vss cap_p4
xp5p sum5p vss vss cap_p5
xp5n sum5n vss vss cap_p5

* Input branch into I1
* Each twin samples one input on the other phase and dumps on the opposite input, so I1 receives
* C (vin(n) + vin(n-1)). Its top plate leaves the summing node and vcm on the input phases, so
* both samples are taken at the clock's edge and the network settles on a frozen input charge
* until the early phase falls.
xinap topinap inap vss cap_in_a
xinaptop topinap sum1p vcm p1in p2in vss input_top_switch
xinapswitch inap vinp vinn p2d p1d vss bottom_switch
xinbp topinbp inbp vss cap_in_b
xinbptop topinbp sum1p vcm p2in p1in vss input_top_switch
xinbpswitch inbp vinp vinn p1d p2d vss bottom_switch
xinan topinan inan vss cap_in_a
xinantop topinan sum1n vcm p1in p2in vss input_top_switch
xinanswitch inan vinn vinp p2d p1d vss bottom_switch
xinbn topinbn inbn vss cap_in_b
xinbntop topinbn sum1n vcm p2in p1in vss input_top_switch
xinbnswitch inbn vinn vinp p1d p2d vss bottom_switch

* Termination of I1, delay-free, direct
xt1ap top1ap t1ap vss cap_t1_a
xt1apswitch t1ap out1p vcm p1d p2d vss bottom_switch
xt1bp top1bp t1bp vss cap_t1_b
xt1bpswitch t1bp out1p vcm p2d p1d vss bottom_switch
xt1an top1an t1an vss cap_t1_a
xt1answitch t1an out1n vcm p1d p2d vss bottom_switch
xt1bn top1bn t1bn vss cap_t1_b
xt1bnswitch t1bn out1n vcm p2d p1d vss bottom_switch

* Y2 into I1, delayed, crossed
xe21ap top1ap e21ap vss cap_e21_a
xe21apswitch e21ap out2n vcm p2d p1d vss bottom_switch_wide
xe21bp top1bp e21bp vss cap_e21_b
xe21bpswitch e21bp out2n vcm p1d p2d vss bottom_switch_wide
xe21an top1an e21an vss cap_e21_a
xe21answitch e21an out2p vcm p2d p1d vss bottom_switch_wide
xe21bn top1bn e21bn vss cap_e21_b
xe21bnswitch e21bn out2p vcm p1d p2d vss bottom_switch_wide

* V3 into I1, unswitched, crossed
xb13p sum1p out3n vss cap_b13
xb13n sum1n out3p vss cap_b13

* V1 into I2, delay-free, crossed
xd12ap top2ap d12ap vss cap_d12_a
xd12apswitch d12ap out1n vcm p1d p2d vss bottom_switch
xd12bp top2bp d12bp vss cap_d12_b
xd12bpswitch d12bp out1n vcm p2d p1d vss bottom_switch
xd12an top2an d12an vss cap_d12_a
xd12answitch d12an out1p vcm p1d p2d vss bottom_switch
xd12bn top2bn d12bn vss cap_d12_b
xd12bnswitch d12bn out1p vcm p2d p1d vss bottom_switch

* V3 into I2, delay-free, direct
xd32ap top2ap d32ap vss cap_d32_a
xd32apswitch d32ap out3p vcm p1d p2d vss bottom_switch
xd32bp top2bp d32bp vss cap_d32_b
xd32bpswitch d32bp out3p vcm p2d p1d vss bottom_switch
xd32an top2an d32an vss cap_d32_a
xd32answitch d32an out3n vcm p1d p2d vss bottom_switch
xd32bn top2bn d32bn vss cap_d32_b
xd32bnswitch d32bn out3n vcm p2d p1d vss bottom_switch

* Y2 into I3, delayed, direct
xe23ap top3ap e23ap vss cap_e23_a
xe23apswitch e23ap out2p vcm p2d p1d vss bottom_switch_wide
xe23bp top3bp e23bp vss cap_e23_b
xe23bpswitch e23bp out2p vcm p1d p2d vss bottom_switch_wide
xe23an top3an e23an vss cap_e23_a
xe23answitch e23an out2n vcm p2d p1d vss bottom_switch_wide
xe23bn top3bn e23bn vss cap_e23_b
xe23bnswitch e23bn out2n vcm p1d p2d vss bottom_switch_wide

* Y4 into I3, delayed, crossed
xe43ap top3ap e43ap vss cap_e43_a
xe43apswitch e43ap out4n vcm p2d p1d vss bottom_switch_wide
xe43bp top3bp e43bp vss cap_e43_b
xe43bpswitch e43bp out4n vcm p1d p2d vss bottom_switch_wide
xe43an top3an e43an vss cap_e43_a
xe43answitch e43an out4p vcm p2d p1d vss bottom_switch_wide
xe43bn top3bn e43bn vss cap_e43_b
xe43bnswitch e43bn out4p vcm p1d p2d vss bottom_switch_wide

* V1 into I3, unswitched, crossed
xb31p sum3p out1n vss cap_b31
xb31n sum3n out1p vss cap_b31

* V5 into I3, unswitched, crossed
xb35p sum3p voutn vss cap_b35
xb35n sum3n voutp vss cap_b35

* V3 into I4, delay-free, crossed
xd34ap top4ap d34ap vss cap_d34_a
xd34apswitch d34ap out3n vcm p1d p2d vss bottom_switch_wide
xd34bp top4bp d34bp vss cap_d34_b
xd34bpswitch d34bp out3n vcm p2d p1d vss bottom_switch_wide
xd34an top4an d34an vss cap_d34_a
xd34answitch d34an out3p vcm p1d p2d vss bottom_switch_wide
xd34bn top4bn d34bn vss cap_d34_b
xd34bnswitch d34bn out3p vcm p2d p1d vss bottom_switch_wide

* V5 into I4, delay-free, direct
xd54ap top4ap d54ap vss cap_d54_a
xd54apswitch d54ap voutp vcm p1d p2d vss bottom_switch
xd54bp top4bp d54bp vss cap_d54_b
xd54bpswitch d54bp voutp vcm p2d p1d vss bottom_switch
xd54an top4an d54an vss cap_d54_a
xd54answitch d54an voutn vcm p1d p2d vss bottom_switch
xd54bn top4bn d54bn vss cap_d54_b
xd54bnswitch d54bn voutn vcm p2d p1d vss bottom_switch

* Termination of I5, delay-free, direct
xt5ap top5ap t5ap vss cap_t5_a
xt5apswitch t5ap voutp vcm p1d p2d vss bottom_switch
xt5bp top5bp t5bp vss cap_t5_b
xt5bpswitch t5bp voutp vcm p2d p1d vss bottom_switch
xt5an top5an t5an vss cap_t5_a
xt5answitch t5an voutn vcm p1d p2d vss bottom_switch
xt5bn top5bn t5bn vss cap_t5_b
xt5bnswitch t5bn voutn vcm p2d p1d vss bottom_switch

* Y4 into I5, delayed, direct
xe45ap top5ap e45ap vss cap_e45_a
xe45apswitch e45ap out4p vcm p2d p1d vss bottom_switch_wide
xe45bp top5bp e45bp vss cap_e45_b
xe45bpswitch e45bp out4p vcm p1d p2d vss bottom_switch_wide
xe45an top5an e45an vss cap_e45_a
xe45answitch e45an out4n vcm p2d p1d vss bottom_switch_wide
xe45bn top5bn e45bn vss cap_e45_b
xe45bnswitch e45bn out4n vcm p1d p2d vss bottom_switch_wide

* V3 into I5, unswitched, crossed
xb53p sum5p out3n vss cap_b53
xb53n sum5n out3p vss cap_b53
.ends ladder
