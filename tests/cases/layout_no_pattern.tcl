# Array sizes with no pattern
set unit_side 13.0
set fraction_w 8.960
set fraction_l 8.965
