opamp_rails: start-up of an integrator from each rail
* One integrator (I1's network) runs with its cmfb clocked at 40 MHz and its
* weak reset switch held, as during reset. Its op-amp outputs start at vdd in
* one copy and at vss in the other, and the bench prints where the output
* common mode settles.

.include $ROOT/spice/ladder_caps.spice
.include $ROOT/benches/bias_feed.spice

* Side of a square cap_cmim of value c (farads), area and fringe included
.func mimside(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}

* One integrator in reset with its cmfb
.subckt railcase vdd vcmsrc p1 p2 outp outn cm1 cm2 cint=1p csum=3p cload=3.4p
* drive vcm through 1 kohm and feed ib from the filter's bias cell
rvcm vcmsrc vcm 1k
xfeed ib vdd 0 bias_feed
xop sumn sump outp outn o1p o1n cm1 cm2 r1 g1 g2 ib vdd 0 opamp
xcm outp outn o1p o1n cm1 cm2 r1 g1 g2 vcm p1 p2 vdd 0 cmfb
* integrating network, top plates on the summing nodes
xcip sump outp cap_cmim w={mimside(cint)} l={mimside(cint)} m=1
xcin sumn outn cap_cmim w={mimside(cint)} l={mimside(cint)} m=1
xcsp sump 0 cap_cmim w={mimside(csum)} l={mimside(csum)} m=1
xcsn sumn 0 cap_cmim w={mimside(csum)} l={mimside(csum)} m=1
xclp outp 0 cap_cmim w={mimside(cload)} l={mimside(cload)} m=1
xcln outn 0 cap_cmim w={mimside(cload)} l={mimside(cload)} m=1
* weak reset switches held on
xrsp outp vdd sump 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1
xrsn outn vdd sumn 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1
.ends railcase

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.3
* non-overlapping phases at 40 MHz, 0.2 ns edges, 0.4 ns apart, clk high is phase 1
vp1 p1 0 pulse(0 {vdd} 0.4n 0.2n 0.2n 11.7n 25n)
vp2 p2 0 pulse(0 {vdd} 12.9n 0.2n 0.2n 11.7n 25n)

xhigh vdd vcmsrc p1 p2 hp hn h1 h2 railcase cint={cint1} csum={csum1} cload={cload1}
xlow vdd vcmsrc p1 p2 lp ln l1 l2 railcase cint={cint1} csum={csum1} cload={cload1}

* preset the outputs to the rails, the control nodes to mid-scale
* The transient starts from these values with every other node at 0 V (uic),
* because the operating point with the outputs forced to a rail does not converge.
* .ic takes no parameter here, so the top rail is the lowest supply, 1.08 V.
.ic v(hp)=1.08 v(hn)=1.08 v(lp)=0 v(ln)=0 v(h1)=0.35 v(h2)=0.35 v(l1)=0.35 v(l2)=0.35
* start each bias cell on its branch with current
.ic v(xhigh.xfeed.xbias.ngate)=0.5 v(xlow.xfeed.xbias.ngate)=0.5

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.05n 2u 0 0.1n uic
echo "opamp_rails: transient done"
let hcm = (v(hp) + v(hn))/2
let lcm = (v(lp) + v(ln))/2
* average the output common mode over the last clock period
meas tran high_cm_v avg hcm from=1.975u to=2u
meas tran low_cm_v avg lcm from=1.975u to=2u
meas tran high_start_v find hcm at=0.1n
meas tran low_start_v find lcm at=0.1n
* check that it has settled against the period a microsecond earlier
meas tran high_mid_v avg hcm from=0.975u to=1u
meas tran low_mid_v avg lcm from=0.975u to=1u
let hdrift = 1000*abs(high_cm_v - high_mid_v)
let ldrift = 1000*abs(low_cm_v - low_mid_v)
let drift = hdrift
if ldrift > drift
  let drift = ldrift
end
echo "rails_cm_drift_mv = $&drift"
let herr = 1000*abs(high_cm_v - 0.3)
let lerr = 1000*abs(low_cm_v - 0.3)
let worst = herr
if lerr > worst
  let worst = lerr
end
echo "rails_cm_error_mv = $&worst"
.endc
.end
