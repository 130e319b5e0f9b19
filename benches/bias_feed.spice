* Bias feed for block benches

* The filter's bias cell with en high, one output to the block under test
* The other four outputs end in diodes like the op-amp's own ib diode, so that the cell's
* mirrors sit at the drain voltage they have in the filter. A constant-gm cell also has a
* state with no current, so each bench sets v(XFEED.xbias.ngate) near 0.5 V with .nodeset
* for its operating point, or with .ic for a transient started with uic.
.subckt bias_feed ib vdd vss
xbias vdd ib spare2 spare3 spare4 spare5 vdd vss bias
xspare2 spare2 spare2 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xspare3 spare3 spare3 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xspare4 spare4 spare4 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xspare5 spare5 spare5 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
.ends bias_feed
