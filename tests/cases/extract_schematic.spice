** Schematic of a small core for the extraction tests
.subckt core in out bias vdd vss
*.ipin in
*.opin out
xop in out bias vdd vss amp
XC1 out vss cap_cmim w=6u l=6u m=1
.ends

* expanding   symbol:  amp.sym # of pins=5
.subckt amp inp outp tail vdd vss
XML1 o1n inp mid vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMD1 outp o1n vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMP o1n o1n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMT mid tail vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMC vss tail vss vss sg13_lv_nmos w=4u l=2u ng=2 m=1
.ends
