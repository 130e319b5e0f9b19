arrival after the edge
* The input steps at 1005 ns, after an edge at 1000 ns.
vinp sourcep 0 pwl(0 0.3 1004n 0.3 1006n 0.45)
.end
