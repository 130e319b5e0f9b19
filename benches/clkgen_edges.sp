clkgen edges

* supply and clock
.param period=25n duty=0.47
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clksource 0 PULSE(0 {vdd} 1n 0.2n 0.2n {duty*period-0.2n} {period})
Rclk clksource clk 50

* generator
Xclkgen clk p1 p1d p2 p2d p1in p2in s1 s2 vdd vss clkgen

* vcm's dummy switches
* The ladder's vcm compensation hangs its inverters on all six phases, so it loads them here as
* it does in the filter.
.include $ROOT/spice/ladder.spice
Xcompensation channel p1 p1d p2 p2d p1in p2in vdd vss vcm_compensation

* switch gates
* Each early phase drives 40 nsw in the ladder and 16 switches in each of the five cmfb, each
* delayed phase 64 nsw, and each input phase the input twins' 4 top switches. Their channels
* sit at vcm.
vchannel channel 0 0.3
Xgates1 channel channel p1 vss nsw m=40
Xgates2 channel channel p2 vss nsw m=40
Xgates1d channel channel p1d vss nsw m=64
Xgates2d channel channel p2d vss nsw m=64
Xgates1in channel channel p1in vss nsw m=4
Xgates2in channel channel p2in vss nsw m=4
Xcmfb1 channel p1 channel vss sg13_lv_nmos w=4u l=0.13u ng=2 m=80
Xcmfb2 channel p2 channel vss sg13_lv_nmos w=4u l=0.13u ng=2 m=80

* wires, 1 pF a phase
* The ladder is not drawn, so this stands for about 5 mm of clock wire a phase.
XCwire1 p1 vss cap_cmim w=25.8u l=25.8u
XCwire2 p1d vss cap_cmim w=25.8u l=25.8u
XCwire3 p2 vss cap_cmim w=25.8u l=25.8u
XCwire4 p2d vss cap_cmim w=25.8u l=25.8u

* input phase wires, 0.1 pF a phase
* The input twins sit beside I1, so each input phase's wire is about a tenth as long. With the
* switches and vcm's dummy inverter each input phase carries about 0.25 pF.
XCwire5 p1in vss cap_cmim w=8u l=8u
XCwire6 p2in vss cap_cmim w=8u l=8u

* Guess the phases with clk low
.nodeset v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd} v(p1in)=0 v(p2in)={vdd}

.option method=gear reltol=1e-4
.tran 2p 126n

.control
save v(clk) v(p1) v(p1d) v(p2) v(p2d) v(p1in) v(p2in) v(vdd) i(vdd)
run

* set the thresholds from the supply
meas tran supply avg v(vdd) from=50n to=100n
let low = 0.1*supply
let middle = 0.5*supply
let high = 0.9*supply

* measure edges in the fourth period
meas tran p1_rise trig v(p1) val=$&low rise=1 td=75n targ v(p1) val=$&high rise=1 td=75n
meas tran p1_fall trig v(p1) val=$&high fall=1 td=75n targ v(p1) val=$&low fall=1 td=75n
meas tran p1d_rise trig v(p1d) val=$&low rise=1 td=75n targ v(p1d) val=$&high rise=1 td=75n
meas tran p1d_fall trig v(p1d) val=$&high fall=1 td=75n targ v(p1d) val=$&low fall=1 td=75n
meas tran p2_rise trig v(p2) val=$&low rise=1 td=75n targ v(p2) val=$&high rise=1 td=75n
meas tran p2_fall trig v(p2) val=$&high fall=1 td=75n targ v(p2) val=$&low fall=1 td=75n
meas tran p2d_rise trig v(p2d) val=$&low rise=1 td=75n targ v(p2d) val=$&high rise=1 td=75n
meas tran p2d_fall trig v(p2d) val=$&high fall=1 td=75n targ v(p2d) val=$&low fall=1 td=75n

* measure non-overlap of the early phases at mid-supply
meas tran gap12 trig v(p1) val=$&middle fall=1 td=75n targ v(p2) val=$&middle rise=1 td=75n
meas tran gap21 trig v(p2) val=$&middle fall=1 td=90n targ v(p1) val=$&middle rise=1 td=90n

* measure the early-to-delayed falls
meas tran delay11 trig v(p1) val=$&middle fall=1 td=75n targ v(p1d) val=$&middle fall=1 td=75n
meas tran delay22 trig v(p2) val=$&middle fall=1 td=90n targ v(p2d) val=$&middle fall=1 td=90n

* measure the clear gap between a delayed phase and the next early phase at 10 %
meas tran clear12 trig v(p1d) val=$&low fall=1 td=75n targ v(p2) val=$&low rise=1 td=75n
meas tran clear21 trig v(p2d) val=$&low fall=1 td=90n targ v(p1) val=$&low rise=1 td=90n

* measure the settling windows, delayed rise to early fall
meas tran window1 trig v(p1d) val=$&middle rise=1 td=75n targ v(p1) val=$&middle fall=1 td=75n
meas tran window2 trig v(p2d) val=$&middle rise=1 td=75n targ v(p2) val=$&middle fall=1 td=90n

* measure the holds, input phase fall to its network phase's fall
* The network phases come from clk through the delay line, so they fall several ns after the
* input phases, which fall at clk's own edges.
meas tran hold1 trig v(p1in) val=$&middle fall=1 td=75n targ v(p1) val=$&middle fall=1 td=75n
meas tran hold2 trig v(p2in) val=$&middle fall=1 td=90n targ v(p2) val=$&middle fall=1 td=90n

* measure the input transfer, each input phase's high time
meas tran transfer1 trig v(p1in) val=$&middle rise=1 td=75n targ v(p1in) val=$&middle fall=1 td=75n
meas tran transfer2 trig v(p2in) val=$&middle rise=1 td=75n targ v(p2in) val=$&middle fall=1 td=90n

* measure the input phases' non-overlap at 10 %
meas tran input_gap12 trig v(p1in) val=$&low fall=1 td=75n targ v(p2in) val=$&low rise=1 td=75n
meas tran input_gap21 trig v(p2in) val=$&low fall=1 td=90n targ v(p1in) val=$&low rise=1 td=90n

* measure the clear gap between a delayed phase and the other input phase at 10 %
meas tran input_clear12 trig v(p1d) val=$&low fall=1 td=75n targ v(p2in) val=$&low rise=1 td=75n
meas tran input_clear21 trig v(p2d) val=$&low fall=1 td=90n targ v(p1in) val=$&low rise=1 td=90n

* measure the input phases' edges
meas tran p1in_rise trig v(p1in) val=$&low rise=1 td=75n targ v(p1in) val=$&high rise=1 td=75n
meas tran p1in_fall trig v(p1in) val=$&high fall=1 td=75n targ v(p1in) val=$&low fall=1 td=75n
meas tran p2in_rise trig v(p2in) val=$&low rise=1 td=75n targ v(p2in) val=$&high rise=1 td=75n
meas tran p2in_fall trig v(p2in) val=$&high fall=1 td=90n targ v(p2in) val=$&low fall=1 td=90n

* measure the delay from clk
meas tran clk_to_p1 trig v(clk) val=$&middle rise=1 td=75n targ v(p1) val=$&middle rise=1 td=75n
meas tran clk_to_p2 trig v(clk) val=$&middle fall=1 td=75n targ v(p2) val=$&middle rise=1 td=75n
meas tran clk_to_p1in trig v(clk) val=$&middle fall=1 td=75n targ v(p1in) val=$&middle fall=1 td=75n
meas tran clk_to_p2in trig v(clk) val=$&middle rise=1 td=90n targ v(p2in) val=$&middle fall=1 td=90n

* measure supply current over two periods
meas tran supply_current avg i(vdd) from=50n to=100n

* report in ns and mA
let edges = vector(8)
let edges[0] = p1_rise
let edges[1] = p1_fall
let edges[2] = p1d_rise
let edges[3] = p1d_fall
let edges[4] = p2_rise
let edges[5] = p2_fall
let edges[6] = p2d_rise
let edges[7] = p2d_fall
let edge_max_ns = 1e9*vecmax(edges)
let gaps = vector(2)
let gaps[0] = gap12
let gaps[1] = gap21
let nonoverlap_min_ns = 1e9*vecmin(gaps)
let gaps[0] = delay11
let gaps[1] = delay22
let delayed_min_ns = 1e9*vecmin(gaps)
let delayed_max_ns = 1e9*vecmax(gaps)
let gaps[0] = clear12
let gaps[1] = clear21
let clear_min_ns = 1e9*vecmin(gaps)
let gaps[0] = window1
let gaps[1] = window2
let window_min_ns = 1e9*vecmin(gaps)
let gaps[0] = hold1
let gaps[1] = hold2
let hold_min_ns = 1e9*vecmin(gaps)
let hold_max_ns = 1e9*vecmax(gaps)
let gaps[0] = transfer1
let gaps[1] = transfer2
let transfer_min_ns = 1e9*vecmin(gaps)
let gaps[0] = input_gap12
let gaps[1] = input_gap21
let input_gap_min_ns = 1e9*vecmin(gaps)
let gaps[0] = input_clear12
let gaps[1] = input_clear21
let input_clear_min_ns = 1e9*vecmin(gaps)
let edges = vector(4)
let edges[0] = p1in_rise
let edges[1] = p1in_fall
let edges[2] = p2in_rise
let edges[3] = p2in_fall
let input_edge_max_ns = 1e9*vecmax(edges)
let gaps[0] = clk_to_p1in
let gaps[1] = clk_to_p2in
let clk_to_input_min_ns = 1e9*vecmin(gaps)
let clk_to_input_max_ns = 1e9*vecmax(gaps)
let supply_ma = -1e3*supply_current
let power_mw = supply_ma*supply
echo "edge_max_ns = $&edge_max_ns"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "delayed_min_ns = $&delayed_min_ns"
echo "delayed_max_ns = $&delayed_max_ns"
echo "clear_min_ns = $&clear_min_ns"
echo "window_min_ns = $&window_min_ns"
echo "hold_min_ns = $&hold_min_ns"
echo "hold_max_ns = $&hold_max_ns"
echo "transfer_min_ns = $&transfer_min_ns"
echo "input_gap_min_ns = $&input_gap_min_ns"
echo "input_clear_min_ns = $&input_clear_min_ns"
echo "input_edge_max_ns = $&input_edge_max_ns"
echo "clk_to_input_min_ns = $&clk_to_input_min_ns"
echo "clk_to_input_max_ns = $&clk_to_input_max_ns"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
.endc
.end
