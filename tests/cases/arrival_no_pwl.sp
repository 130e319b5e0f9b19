arrival without a pwl
vinp sourcep 0 0.3
.end
