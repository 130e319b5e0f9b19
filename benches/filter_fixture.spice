* Whole-filter bench fixture

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* Common-mode reference through 1 kohm
vreference reference 0 0.3
rreference reference vcm 1k

* Clock at 40 MHz with 0.2 ns edges
* Its 50 % points fall at 0.1 ns + k 12.5 ns, and clk high is phase 1.
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 12.3n 25n)

* Sequence
* Release rst_n at 20 ns and raise en at 30 ns, so ready rises near 0.9 us.
vreset rst_n 0 pwl(0 0 20n 0 20.2n {vdd})
venable en 0 pwl(0 0 30n 0 30.2n {vdd})

* Filter
xfilter vinp vinn voutp voutn vcm clk en rst_n ready s1 s2 vdd vss sawladder

* ADC sampling load
* Each side has one 1 pF MIM sampler for each phase. A sampler connects while its own phase's
* s is high and is cleared to the reference while the other phase's s is high, so both phases
* see the same load and every kick lands at the start of a transfer.
xconnect1p voutp sample1p s1 0 nsw
xconnect1n voutn sample1n s1 0 nsw
xclear1p sample1p reference s2 0 nsw
xclear1n sample1n reference s2 0 nsw
xsampler1p sample1p 0 cap_cmim w=25.8u l=25.8u
xsampler1n sample1n 0 cap_cmim w=25.8u l=25.8u
xconnect2p voutp sample2p s2 0 nsw
xconnect2n voutn sample2n s2 0 nsw
xclear2p sample2p reference s1 0 nsw
xclear2n sample2n reference s1 0 nsw
xsampler2p sample2p 0 cap_cmim w=25.8u l=25.8u
xsampler2n sample2n 0 cap_cmim w=25.8u l=25.8u

* Start from a cold power-up
* A frozen switched-capacitor network has no DC solution, so the run starts every node at
* 0 V with vdd already up and lets the bias start itself.
* chgtol is ten times the default, which cut a tt run by a third and moved no figure by more
* than 0.013 dB, as the note on the filter's CPU time shows.
.option method=gear reltol=1e-4 chgtol=1e-13 klu
