arrival with a garbled point
vinp sourcep 0 pwl(0 0.3 990x 0.3 992n 0.45)
.end
