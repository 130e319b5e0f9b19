* ideal phases with known windows and holds
* In the second period p1in falls at 38.55 ns and p1 at 43.55 ns, a hold of 5 ns, and p1d
* rises at 32.25 ns, a window of 11.3 ns. p2in falls at 51.05 ns and p2 at 57.05 ns, a hold of
* 6 ns, and p2d rises at 45.95 ns, a window of 11.1 ns.
vvdd vdd 0 1.2
vp1in p1in 0 pulse(0 1.2 1.5n 0.1n 0.1n 11.9n 25n)
vp1 p1 0 pulse(0 1.2 7n 0.1n 0.1n 11.4n 25n)
vp1d p1d 0 pulse(0 1.2 7.2n 0.1n 0.1n 11.4n 25n)
vp2in p2in 0 pulse(0 1.2 14n 0.1n 0.1n 11.9n 25n)
vp2 p2 0 pulse(0 1.2 20.5n 0.1n 0.1n 11.4n 25n)
vp2d p2d 0 pulse(0 1.2 20.9n 0.1n 0.1n 11.4n 25n)
rp1in p1in 0 1meg
rp1 p1 0 1meg
rp1d p1d 0 1meg
rp2in p2in 0 1meg
rp2 p2 0 1meg
rp2d p2d 0 1meg
