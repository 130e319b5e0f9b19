arrival in seconds
* The input steps between 996 and 998 ns, 3 ns before an edge at 1000 ns.
vinp sourcep 0 pwl(0 0.3 996e-9 0.3 998e-9 0.45)
.end
