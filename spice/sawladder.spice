* sawladder filter

.subckt sawladder vinp vinn voutp voutn vcm clk en rst_n ready s1 s2 vdd vss

* Clock, sequencer and bias
xclock clk p1 p1d p2 p2d p1in p2in s1 s2 vdd vss clkgen
xctrl clk en rst_n bias_en rst ready vdd vss ctrl
xbias bias_en ib1 ib2 ib3 ib4 ib5 vdd vss bias

* Filter
xladder vinp vinn voutp voutn p1 p1d p2 p2d p1in p2in rst ib1 ib2 ib3 ib4 ib5 vcm vdd vss ladder

* Decouple the common-mode reference
* Every switch on vcm kicks it at each phase's edges, and the dummies in the ladder take only
* part of that charge. Eight 40 um MIM squares give about 19 pF in 12800 um2. The NMOS with its
* gate on vcm adds about 200 pF at tt (9.8 fF/um2 at 0.33 V) and 140 pF at ss_cold (7.0 fF/um2)
* in 20400 um2 of gate, about 43000 um2 with its diffusion and contacts in 0.5 um fingers. Half
* as much again raised vcm's ripple at tt, ss_hot and ff_cold (the note on vcm's ripple). The
* kit's model is quasi-static, so check the channel by hand. A 20 um finger's channel is about
* 0.9 kohm at tt and 3.6 kohm at ss_cold, which charges its gate in 8 to 21 ps (R C / 12),
* short against the 0.2 ns kicks.
xdecouple1 vcm vss cap_cmim w=40u l=40u
xdecouple2 vcm vss cap_cmim w=40u l=40u
xdecouple3 vcm vss cap_cmim w=40u l=40u
xdecouple4 vcm vss cap_cmim w=40u l=40u
xdecouple5 vcm vss cap_cmim w=40u l=40u
xdecouple6 vcm vss cap_cmim w=40u l=40u
xdecouple7 vcm vss cap_cmim w=40u l=40u
xdecouple8 vcm vss cap_cmim w=40u l=40u
xdecouple9 vss vcm vss vss sg13_lv_nmos w=40800u l=0.5u ng=2040 m=1
.ends sawladder
