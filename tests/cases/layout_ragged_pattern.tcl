# Array pattern with a short row and an unknown unit
set unit_side 13.0
set fraction_w 8.960
set fraction_l 8.965
set pattern {
    {p n p n}
    {n p x}
}
