ladder_settling
* The ladder at 40 MHz, then phase 1 held for 60 ns while a differential input step travels the
* longest delay-free path (vin, I1, I3, I5, I4). I4's output at 11 ns into the phase is set
* against its value at 55 ns.

.include $ROOT/spice/ladder_caps.spice
.include $ROOT/spice/ladder.spice

* Supply
vdd vdd 0 {vdd}

* Common-mode reference through 1 kohm
vreference reference 0 0.3
rreference reference vcm 1k
xdecouple vcm 0 cap_cmim w=40u l=40u

* Clock with phase 1 held from 600.1 ns
vclk clk 0 pwl(0.0n 0 0.2n {vdd} 12.5n {vdd} 12.7n 0
+ 25.0n 0 25.2n {vdd} 37.5n {vdd} 37.7n 0
+ 50.0n 0 50.2n {vdd} 62.5n {vdd} 62.7n 0
+ 75.0n 0 75.2n {vdd} 87.5n {vdd} 87.7n 0
+ 100.0n 0 100.2n {vdd} 112.5n {vdd} 112.7n 0
+ 125.0n 0 125.2n {vdd} 137.5n {vdd} 137.7n 0
+ 150.0n 0 150.2n {vdd} 162.5n {vdd} 162.7n 0
+ 175.0n 0 175.2n {vdd} 187.5n {vdd} 187.7n 0
+ 200.0n 0 200.2n {vdd} 212.5n {vdd} 212.7n 0
+ 225.0n 0 225.2n {vdd} 237.5n {vdd} 237.7n 0
+ 250.0n 0 250.2n {vdd} 262.5n {vdd} 262.7n 0
+ 275.0n 0 275.2n {vdd} 287.5n {vdd} 287.7n 0
+ 300.0n 0 300.2n {vdd} 312.5n {vdd} 312.7n 0
+ 325.0n 0 325.2n {vdd} 337.5n {vdd} 337.7n 0
+ 350.0n 0 350.2n {vdd} 362.5n {vdd} 362.7n 0
+ 375.0n 0 375.2n {vdd} 387.5n {vdd} 387.7n 0
+ 400.0n 0 400.2n {vdd} 412.5n {vdd} 412.7n 0
+ 425.0n 0 425.2n {vdd} 437.5n {vdd} 437.7n 0
+ 450.0n 0 450.2n {vdd} 462.5n {vdd} 462.7n 0
+ 475.0n 0 475.2n {vdd} 487.5n {vdd} 487.7n 0
+ 500.0n 0 500.2n {vdd} 512.5n {vdd} 512.7n 0
+ 525.0n 0 525.2n {vdd} 537.5n {vdd} 537.7n 0
+ 550.0n 0 550.2n {vdd} 562.5n {vdd} 562.7n 0
+ 575.0n 0 575.2n {vdd} 587.5n {vdd} 587.7n 0
+ 600.0n 0 600.2n {vdd} 660n {vdd} 660.2n 0)

* Bias on, reset released
venable enable 0 {vdd}
vreset rst 0 0

* Input step of 0.1 V differential at 600.1 ns through 200 ohm per side
vinp sourcep 0 pwl(0 0.3 600n 0.3 600.2n 0.35)
vinn sourcen 0 pwl(0 0.3 600n 0.3 600.2n 0.25)
rinp sourcep vinp 200
rinn sourcen vinn 200

* Blocks
xclock clk p1 p1d p2 p2d p1in p2in s1 s2 vdd 0 clkgen
xbias enable ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xladder vinp vinn voutp voutn p1 p1d p2 p2d p1in p2in rst ib1 ib2 ib3 ib4 ib5 vcm vdd 0 ladder

* Start from a cold power-up
.option method=gear reltol=1e-4 klu
.save v(xladder.out4p) v(xladder.out4n) v(p1d)

.control
tran 25p 660n 0 50p uic
let i4 = v(xladder.out4p) - v(xladder.out4n)
meas tran phase_start when v(p1d)=0.6 rise=1 td=599n
meas tran before find i4 at=599n
let window = phase_start + 11n
meas tran settled_early find i4 at=$&window
meas tran settled_late find i4 at=655n
let step = settled_late - before
let settling_error_pct = 100 * abs(settled_early - settled_late) / abs(step)
let step_mv = 1000 * step
print step_mv settling_error_pct
.endc
.end
