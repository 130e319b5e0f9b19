arrival known
* The input steps between 990 and 992 ns, 9 ns before an edge at 1000 ns.
vinp sourcep 0 pwl(0 0.3 990n 0.3 992n 0.45 1010n 0.45 1012n 0.3)
vinn sourcen 0 pwl(0 0.3 990n 0.3 992n 0.15 1010n 0.15 1012n 0.3)
.end
