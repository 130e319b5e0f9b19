# Array pattern with split centroids
set unit_side 13.0
set fraction_w 8.960
set fraction_l 8.965
set pattern {
    {p n p p p n p}
    {n p n P n p n}
    {n p n N n p n}
    {p n p n p n p}
}
