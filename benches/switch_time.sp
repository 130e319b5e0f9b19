switch_time
* The largest switched branch, e23 (2.2 pF), with its wide bottom switch and its top switch.
* It samples a 0.45 V output on phase 2 and dumps into a held summing node on phase 1.
* The gates come from ideal sources at vdd with 0.2 ns edges, so the figure is the switches'
* alone. Each phase's time constant comes from the error to its final value at 0.5 ns and
* 1.5 ns after the gate's mid point.

.include $ROOT/spice/ladder_caps.spice
.include $ROOT/spice/ladder.spice

* Supply and levels
vdd vdd 0 {vdd}
vcm vcm 0 0.3
vsum sum 0 0.3
vsignal signal 0 0.45

* Phase 2 samples from 1 ns to 11 ns, phase 1 transfers from 13.5 ns to 23.5 ns.
* The delayed phases rise 0.2 ns after the early ones and fall with them.
vp2 p2 0 pwl(0 0 1.0n 0 1.2n {vdd} 11.0n {vdd} 11.2n 0)
vp2d p2d 0 pwl(0 0 1.2n 0 1.4n {vdd} 11.0n {vdd} 11.2n 0)
vp1 p1 0 pwl(0 0 13.5n 0 13.7n {vdd} 23.5n {vdd} 23.7n 0)
vp1d p1d 0 pwl(0 0 13.7n 0 13.9n {vdd} 23.5n {vdd} 23.7n 0)

* Branch
xbranch top bottom vss_node cap_e23
vground vss_node 0 0
xbottom bottom signal vcm p2d p1d vss_node bottom_switch_wide
xtop top sum vcm p1 p2 vss_node top_switch

* Start with both plates at 0.3 V, so the cap holds no charge
.ic v(top)=0.3 v(bottom)=0.3
.option method=gear reltol=1e-5 vntol=1e-8
.save v(top) v(bottom)

.control
tran 5p 25n 0 5p uic
let across = v(bottom) - v(top)

* Sampling phase, the gate's mid point is 1.3 ns
meas tran sample_final find across at=10.9n
meas tran sample_early find across at=1.8n
meas tran sample_late find across at=2.8n
let sample_tau_ns = 1/ln(abs(sample_final - sample_early)/abs(sample_final - sample_late))

* Transfer phase, the gate's mid point is 13.6 ns
meas tran transfer_final find across at=23.4n
meas tran transfer_early find across at=14.1n
meas tran transfer_late find across at=15.1n
let transfer_tau_ns = 1/ln(abs(transfer_final - transfer_early)/abs(transfer_final - transfer_late))

* Report the slower phase
let switch_tau_ns = sample_tau_ns
if transfer_tau_ns > sample_tau_ns
  let switch_tau_ns = transfer_tau_ns
end
print sample_final transfer_final sample_tau_ns transfer_tau_ns switch_tau_ns
.endc
.end
