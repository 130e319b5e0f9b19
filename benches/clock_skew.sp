clock skew

* supply and an ideal 40 MHz clock at 50 % duty, 0.2 ns edges
* The pulse width is half a period less one edge, so the clock's own mid-supply
* crossings are exactly 12.5 ns apart and all skew comes from clkgen.
.param period=25n
.func mimside(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clksource 0 PULSE(0 {vdd} 1n 0.2n 0.2n {period/2-0.2n} {period})
Rclk clksource clk 50

* phase loads from the ladder's switch counts
* An nsw gate takes 37.1 fF and a cmfb switch gate (4 um, L 0.13 um) 5.2 fF of charge per volt at
* tt. p1 and p2 each drive 40 nsw of top plate switches and 5 x 16 cmfb switches, 1.90 pF.
* p1d and p2d each drive 64 nsw of bottom plate switches, 2.37 pF. Each of these phases adds
* 2 mm of Metal2 at 0.073 fF/um, 0.15 pF. p1in and p2in each drive the input twins' 4 top
* switches, 0.15 pF, and about 1.3 mm of Metal2 beside I1, 0.10 pF.
.param early=2.05p delayed=2.52p input=0.25p
Xclkgen clk p1 p1d p2 p2d p1in p2in s1 s2 vdd vss clkgen
XCload1 p1 vss cap_cmim w={mimside(early)} l={mimside(early)}
XCload2 p1d vss cap_cmim w={mimside(delayed)} l={mimside(delayed)}
XCload3 p2 vss cap_cmim w={mimside(early)} l={mimside(early)}
XCload4 p2d vss cap_cmim w={mimside(delayed)} l={mimside(delayed)}
XCload5 p1in vss cap_cmim w={mimside(input)} l={mimside(input)}
XCload6 p2in vss cap_cmim w={mimside(input)} l={mimside(input)}

* vcm's dummy switches
* The ladder's vcm compensation hangs its inverters on all six phases, so it loads them here as
* it does in the filter.
.include $ROOT/spice/ladder.spice
Vvcm vcm 0 0.3
Xcompensation vcm p1 p1d p2 p2d p1in p2in vdd vss vcm_compensation

* Guess the phases with clk low
* Without the guess, the operating point with vcm's compensation fails at ss_cold.
.nodeset v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd} v(p1in)=0 v(p2in)={vdd}

.option method=gear reltol=1e-4
.tran 2p 70n 0 2p

.control
save v(clk) v(p1) v(p1d) v(p2) v(p2d) v(p1in) v(p2in) v(vdd)
run

* set the threshold from the supply
meas tran supply avg v(vdd) from=25n to=50n
let middle = 0.5*supply

* find the sampling edges after 25 ns
* The input's sampling edges are the input phases' falls, at clk's own edges. The second
* period's edges fall as the fourth's do to 0.05 ps, so the run stops at 70 ns, after the third
* fall of p1in near 64 ns.
meas tran p1in_fall when v(p1in)=$&middle fall=1 td=25n
let after = p1in_fall
meas tran p2in_fall when v(p2in)=$&middle fall=1 td=$&after
let after = p2in_fall
meas tran p1in_next when v(p1in)=$&middle fall=1 td=$&after

* find the network's edges the same way
* They fall a hold later, the last near 57 ns at ss_cold.
meas tran p1_fall when v(p1)=$&middle fall=1 td=25n
let after = p1_fall
meas tran p2_fall when v(p2)=$&middle fall=1 td=$&after
meas tran p1d_fall when v(p1d)=$&middle fall=1 td=25n
let after = p1d_fall
meas tran p2d_fall when v(p2d)=$&middle fall=1 td=$&after

* report the deviation from half a period in ps
* The two spacings of one period add to a period, so one of them carries the skew.
let half = 12.5e-9
let clock_skew_ps = 1e12*(p2in_fall - p1in_fall - half)
let clock_skew_next_ps = 1e12*(p1in_next - p2in_fall - half)
let early_skew_ps = 1e12*(p2_fall - p1_fall - half)
let delayed_skew_ps = 1e12*(p2d_fall - p1d_fall - half)
echo "clock_skew_ps = $&clock_skew_ps"
echo "clock_skew_next_ps = $&clock_skew_next_ps"
echo "early_skew_ps = $&early_skew_ps"
echo "delayed_skew_ps = $&delayed_skew_ps"
.endc
.end
