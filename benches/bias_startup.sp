bias start-up

* supply ramp of 1 us with en tied high
VsupplyA vddA 0 PWL(0 0 1u 0 2u {vdd})
XbiasA vddA ibA1 ibA2 ibA3 ibA4 ibA5 vddA 0 bias

* supply ramp of 100 us with en tied high
VsupplyB vddB 0 PWL(0 0 1u 0 101u {vdd})
XbiasB vddB ibB1 ibB2 ibB3 ibB4 ibB5 vddB 0 bias

* en low at 5 us and high again at 10 us, supply settled
VsupplyC vddC 0 PWL(0 0 1u 0 2u {vdd})
VenableC enableC 0 PWL(0 0 1u 0 2u {vdd} 5u {vdd} 5.0002u 0 10u 0 10.0002u {vdd})
RenableC enableC enC 1k
XbiasC enC ibC1 ibC2 ibC3 ibC4 ibC5 vddC 0 bias

* started solution, supply and en settled from the start
* The operating point holds ngate on the started branch, so this copy runs started whatever
* the start-up circuit does. Its current at the end of the run is the reference of every case.
VsupplyR vddR 0 {vdd}
XbiasR vddR ibR1 ibR2 ibR3 ibR4 ibR5 vddR 0 bias
.ic v(xbiasr.ngate)=0.5

* op-amp bias diodes, each behind an ammeter
.subckt load ib
Vmeter ib diode 0
XMdiode diode diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
XloadA1 ibA1 load
XloadA2 ibA2 load
XloadA3 ibA3 load
XloadA4 ibA4 load
XloadA5 ibA5 load
XloadB1 ibB1 load
XloadB2 ibB2 load
XloadB3 ibB3 load
XloadB4 ibB4 load
XloadB5 ibB5 load
XloadC1 ibC1 load
XloadC2 ibC2 load
XloadC3 ibC3 load
XloadC4 ibC4 load
XloadC5 ibC5 load
XloadR1 ibR1 load
XloadR2 ibR2 load
XloadR3 ibR3 load
XloadR4 ibR4 load
XloadR5 ibR5 load

.option method=gear reltol=1e-4
.tran 1n 120u 0 10n

.control
save v(vddA) v(vddB) v(vddC) v(enC) i(VsupplyC)
save i(v.xloada1.vmeter) i(v.xloada2.vmeter) i(v.xloada3.vmeter) i(v.xloada4.vmeter) i(v.xloada5.vmeter)
save i(v.xloadb1.vmeter) i(v.xloadb2.vmeter) i(v.xloadb3.vmeter) i(v.xloadb4.vmeter) i(v.xloadb5.vmeter)
save i(v.xloadc1.vmeter) i(v.xloadc2.vmeter) i(v.xloadc3.vmeter) i(v.xloadc4.vmeter) i(v.xloadc5.vmeter)
save i(v.xloadr1.vmeter) i(v.xloadr2.vmeter) i(v.xloadr3.vmeter) i(v.xloadr4.vmeter) i(v.xloadr5.vmeter)
run

* find the origin of each case
meas tran supply avg v(vddC) from=110u to=120u
let edge = 0.99*supply
meas tran originA when v(vddA)=$&edge rise=1
meas tran originB when v(vddB)=$&edge rise=1
let edge = 0.5*supply
meas tran originC when v(enC)=$&edge rise=2
let origin_ramp1_us = 1e6*originA
let origin_ramp100_us = 1e6*originB
let origin_enable_us = 1e6*originC
echo "case ramp1: 1 us supply ramp, en tied to vdd, timed from vdd at 99 % ($&origin_ramp1_us us)"
echo "case ramp100: 100 us supply ramp, en tied to vdd, timed from vdd at 99 % ($&origin_ramp100_us us)"
echo "case enable: en low at 5 us and high at 10 us, timed from en at 50 % ($&origin_enable_us us)"
echo "origin_ramp1_us = $&origin_ramp1_us"
echo "origin_ramp100_us = $&origin_ramp100_us"
echo "origin_enable_us = $&origin_enable_us"

* measure the current with en low
meas tran off_current avg i(v.xloadc1.vmeter) from=8u to=9.5u
meas tran off_supply avg i(VsupplyC) from=8u to=9.5u
let off_current_na = 1e9*off_current
let off_supply_na = -1e9*off_supply
echo "off_current_na = $&off_current_na"
echo "off_supply_na = $&off_supply_na"

* settle each load to 1 % of the started solution
* A load counts as settled at the last time it lies outside 1 % of the same load of the started
* copy. A load whose own final current misses that band never settled, and takes 1 s, so that
* a bias that never starts can't pass.
let origins = vector(3)
let origins[0] = originA
let origins[1] = originB
let origins[2] = originC
let index = 0
let case_worst = vector(3)
let case_worst[0] = 0
let case_worst[1] = 0
let case_worst[2] = 0
let worst = 0
let final_min = 1
let final_max = 0
let started_min = 1
let started_max = 0
foreach case a b c
  foreach load 1 2 3 4 5
    meas tran started avg i(v.xloadr{$load}.vmeter) from=110u to=120u
    meas tran final avg i(v.xload{$case}{$load}.vmeter) from=110u to=120u
    let current = i(v.xload{$case}{$load}.vmeter)
    let outside = abs(current - started) gt 0.01*started
    let last = vecmax(outside*time)
    let settle = last - origins[index]
    if abs(final - started) gt 0.01*started
      let settle = 1
      echo "load $case$load: final current outside 1 % of the started solution, counted as never started"
    end
    if started lt 10u
      let settle = 1
      echo "load $case$load: started solution below 10 uA, counted as never started"
    end
    if started gt 40u
      let settle = 1
      echo "load $case$load: started solution above 40 uA, counted as never settled"
    end
    if settle gt worst
      let worst = settle
    end
    if settle gt case_worst[index]
      let case_worst[index] = settle
    end
    if final lt final_min
      let final_min = final
    end
    if final gt final_max
      let final_max = final
    end
    if started lt started_min
      let started_min = started
    end
    if started gt started_max
      let started_max = started
    end
    let settle_us = 1e6*settle
    let final_ua = 1e6*final
    let started_ua = 1e6*started
    echo "load $case$load: final $&final_ua uA against $&started_ua uA started, settled $&settle_us us after its origin"
  end
  let index = index + 1
end

* report each case and the worst, never below zero
let ramp1_us = 1e6*case_worst[0]
let ramp100_us = 1e6*case_worst[1]
let enable_us = 1e6*case_worst[2]
echo "ramp1_us = $&ramp1_us"
echo "ramp100_us = $&ramp100_us"
echo "enable_us = $&enable_us"
if worst lt 0
  let worst = 0
end
let startup_us = 1e6*worst
let bias_settle_us = enable_us
if bias_settle_us lt 0
  let bias_settle_us = 0
end
let final_min_ua = 1e6*final_min
let final_max_ua = 1e6*final_max
let started_min_ua = 1e6*started_min
let started_max_ua = 1e6*started_max
meas tran supply_current avg i(VsupplyC) from=110u to=120u
let supply_ua = -1e6*supply_current
echo "final_min_ua = $&final_min_ua"
echo "final_max_ua = $&final_max_ua"
echo "started_min_ua = $&started_min_ua"
echo "started_max_ua = $&started_max_ua"
echo "supply_ua = $&supply_ua"
echo "startup_us = $&startup_us"
echo "bias_settle_us = $&bias_settle_us"
.endc
.end
