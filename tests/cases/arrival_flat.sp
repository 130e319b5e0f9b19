arrival with no step
vinp sourcep 0 pwl(0 0.3 990n 0.3 992n 0.3)
.end
