opamp_loop: loop gain of the op-amp in each integrator
* Each integrator's op-amp runs in its frozen transfer phase (p1 high, p2 low)
* and in reset, with its cmfb, integrating cap, summing-node cap and load.
* Loops are broken by a Middlebrook double-injection probe: a series voltage
* source and a shunt current source at the break, run once each.
* The summing nodes and both control nodes carry an explicit DC path, a 1 GH
* inductor (above 1 Gohm from 0.2 Hz up), so that the operating point is the
* one the switched-capacitor loops keep. A 1 Gohm resistor would not do: the
* gate leakage of the input pair and the control devices is tens of pA and
* would shift the nodes by tens of mV.

.include $ROOT/spice/ladder_caps.spice
.include $ROOT/benches/bias_feed.spice

* Injection amplitudes of the voltage run
* The current run moves each drive by alter, below.
.param vinj=1 iinj=0

* Side of a square cap_cmim of value c (farads), area and fringe included
.func mimside(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}

* One integrator with its probes
* dm, cm1 and cm2 enable the probe at the outputs, at cm1 and at cm2.
* rst holds the weak reset switch on.
.subckt integrator vdd vcmsrc cint=1p csum=3p cload=3.4p dm=0 cm1=0 cm2=0 rst=0
* drive vcm through 1 kohm and feed ib from the filter's bias cell
* The cell has its own supply, so that the op-amp's supply counts ib but not the cell's core.
rvcm vcmsrc vcm 1k
xfeed ibfeed vddbias 0 bias_feed
vbias vddbias vdd 0
vib ibfeed ib 0
vp1 p1 0 {vdd}
vp2 p2 0 0
vrst rstg 0 {rst*vdd}
xop sumn sump outp outn o1p o1n cm1o cm2o r1 g1 g2 ib vdd 0 opamp
xcm fbp fbn o1p o1n cm1c cm2c r1 g1 g2 vcm p1 p2 vdd 0 cmfb
* differential probe at the outputs
vdmp fbp outp dc 0 ac {dm*vinj/2}
vdmn fbn outn dc 0 ac {-dm*vinj/2}
idmp 0 outp dc 0 ac {dm*iinj/2}
idmn 0 outn dc 0 ac {-dm*iinj/2}
* probes at the two control nodes
vcm1 cm1o cm1c dc 0 ac {cm1*vinj}
icm1 0 cm1c dc 0 ac {cm1*iinj}
vcm2 cm2o cm2c dc 0 ac {cm2*vinj}
icm2 0 cm2c dc 0 ac {cm2*iinj}
* integrating network, top plates on the summing nodes
xcip sump fbp cap_cmim w={mimside(cint)} l={mimside(cint)} m=1
xcin sumn fbn cap_cmim w={mimside(cint)} l={mimside(cint)} m=1
xcsp sump 0 cap_cmim w={mimside(csum)} l={mimside(csum)} m=1
xcsn sumn 0 cap_cmim w={mimside(csum)} l={mimside(csum)} m=1
xclp fbp 0 cap_cmim w={mimside(cload)} l={mimside(cload)} m=1
xcln fbn 0 cap_cmim w={mimside(cload)} l={mimside(cload)} m=1
* weak reset switches across the integrating caps, 64 kohm at ff_cold
xrsp fbp rstg sump 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1
xrsn fbn rstg sumn 0 sg13_lv_nmos w=0.15u l=4u ng=1 m=1
* DC paths: summing nodes to outputs, control nodes to the level their
* refreshed caps give, target plus sensed common mode minus reference
ldcp sump fbp 1g
ldcn sumn fbn 1g
ecm1 t1 0 vol='v(g1) + (v(o1p) + v(o1n))/2 - v(r1)'
lcm1 cm1c t1 1g
ecm2 t2 0 vol='v(g2) + (v(fbp) + v(fbn))/2 - v(vcm)'
lcm2 cm2c t2 1g
* start Newton's method near the tt operating point
* One mismatch sample of 30 found no operating point from all nodes at 0 V. These guesses only
* start the iteration, and a run that still finds none reads as a failure below.
.nodeset v(sump)=0.331 v(sumn)=0.331 v(fbp)=0.331 v(fbn)=0.331 v(outp)=0.331 v(outn)=0.331 v(o1p)=0.382 v(o1n)=0.382 v(cm1c)=0.291 v(cm1o)=0.291 v(cm2c)=0.396 v(cm2o)=0.396
* start the bias cell on its started branch, since it also has a state with no current
.nodeset v(xfeed.xbias.ngate)=0.5
* guess the bias and cmfb nodes too
* With only the nodes above guessed, plain Newton fails on a mismatch sample even at 500 iterations,
* and gmin and source stepping then take about 2800 iterations for each of the run's three operating points.
* Guessing every node of the op-amp and cmfb at its tt value brings that to under 10.
.nodeset v(vcm)=0.3 v(ib)=0.341 v(r1)=0.387 v(g1)=0.296 v(g2)=0.365 v(t1)=0.291 v(t2)=0.396
.nodeset v(xop.vbp1)=0.618 v(xop.vbp2)=0.618 v(xop.vcp)=0.131 v(xop.vcn)=0.503 v(xop.xcn)=0.152 v(xop.xg1)=0.140
.nodeset v(xop.tail)=0.840 v(xop.x1p)=0.663 v(xop.x1n)=0.663 v(xop.y1p)=0.148 v(xop.y1n)=0.148 v(xop.zp)=0.382 v(xop.zn)=0.382
* p1 is high, so each cmfb cap set sits at the levels its p1 switches give
.nodeset v(xcm.cm1ap)=0.382 v(xcm.cm1an)=0.382 v(xcm.cm1acp)=0.291 v(xcm.cm1acn)=0.291 v(xcm.cm1bp)=0.387 v(xcm.cm1bn)=0.387 v(xcm.cm1bcp)=0.296 v(xcm.cm1bcn)=0.296
.nodeset v(xcm.cm2ap)=0.331 v(xcm.cm2an)=0.331 v(xcm.cm2acp)=0.396 v(xcm.cm2acn)=0.396 v(xcm.cm2bp)=0.3 v(xcm.cm2bn)=0.3 v(xcm.cm2bcp)=0.365 v(xcm.cm2bcn)=0.365
.ends integrator

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.3

* Integrators I1 to I5: transfer phase with dm and cm2 probes, cm1 probe,
* then the same in reset
xt1 vdd vcmsrc integrator cint={cint1} csum={csum1} cload={cload1} dm=1 cm2=1
xu1 vdd vcmsrc integrator cint={cint1} csum={csum1} cload={cload1} cm1=1
xr1 vdd vcmsrc integrator cint={cint1} csum={csum1} cload={cload1} dm=1 cm2=1 rst=1
xs1 vdd vcmsrc integrator cint={cint1} csum={csum1} cload={cload1} cm1=1 rst=1
xt2 vdd vcmsrc integrator cint={cint2} csum={csum2} cload={cload2} dm=1 cm2=1
xu2 vdd vcmsrc integrator cint={cint2} csum={csum2} cload={cload2} cm1=1
xr2 vdd vcmsrc integrator cint={cint2} csum={csum2} cload={cload2} dm=1 cm2=1 rst=1
xs2 vdd vcmsrc integrator cint={cint2} csum={csum2} cload={cload2} cm1=1 rst=1
xt3 vdd vcmsrc integrator cint={cint3} csum={csum3} cload={cload3} dm=1 cm2=1
xu3 vdd vcmsrc integrator cint={cint3} csum={csum3} cload={cload3} cm1=1
xr3 vdd vcmsrc integrator cint={cint3} csum={csum3} cload={cload3} dm=1 cm2=1 rst=1
xs3 vdd vcmsrc integrator cint={cint3} csum={csum3} cload={cload3} cm1=1 rst=1
xt4 vdd vcmsrc integrator cint={cint4} csum={csum4} cload={cload4} dm=1 cm2=1
xu4 vdd vcmsrc integrator cint={cint4} csum={csum4} cload={cload4} cm1=1
xr4 vdd vcmsrc integrator cint={cint4} csum={csum4} cload={cload4} dm=1 cm2=1 rst=1
xs4 vdd vcmsrc integrator cint={cint4} csum={csum4} cload={cload4} cm1=1 rst=1
xt5 vdd vcmsrc integrator cint={cint5} csum={csum5} cload={cload5} dm=1 cm2=1
xu5 vdd vcmsrc integrator cint={cint5} csum={csum5} cload={cload5} cm1=1
xr5 vdd vcmsrc integrator cint={cint5} csum={csum5} cload={cload5} dm=1 cm2=1 rst=1
xs5 vdd vcmsrc integrator cint={cint5} csum={csum5} cload={cload5} cm1=1 rst=1

.option method=gear reltol=1e-4

.control
set num_threads=1
* operating point
op
echo "opamp_loop: operating point done"
* keep the output common mode furthest from vcm, with its sign
let k = 1
let cmworst = 0
let counted = 0
while k <= 5
  let vin = (v(xt{$&k}.sump) + v(xt{$&k}.sumn))/2
  let vout = (v(xt{$&k}.fbp) + v(xt{$&k}.fbn))/2
  let vo1 = (v(xt{$&k}.o1p) + v(xt{$&k}.o1n))/2
  echo "i{$&k}_input_cm_v = $&vin"
  echo "i{$&k}_output_cm_v = $&vout"
  echo "i{$&k}_stage1_cm_v = $&vo1"
  let offset = 1000*(vout - v(xt{$&k}.vcm))
  let counted = counted + length(offset)
  if abs(offset) > abs(cmworst)
    let cmworst = offset
  end
  let k = k + 1
end
* fail a run whose operating point left the outputs empty
if counted < 5
  echo "opamp_loop: no operating point, the output common mode reads 1e6 mV"
  let cmworst = 1e6
end
echo "output_cm_offset_mv = $&cmworst"
print v(xt1.r1) v(xt1.g1) v(xt1.g2) v(xt1.cm1c) v(xt1.cm2c) v(xt1.xop.vcp) v(xt1.xop.vcn) v(xt1.xop.tail) v(xt1.xop.x1p) v(xt1.xop.y1p)
* take the supply current per op-amp, its ib included and the bias cell's core left out
let ibsum = 0
let ibiascell = 0
foreach case t u r s
  let k = 1
  while k <= 5
    let ibsum = ibsum + i(v.x{$case}{$&k}.vib)
    let ibiascell = ibiascell - i(v.x{$case}{$&k}.vbias)
    let k = k + 1
  end
end
let iop = 1000*(-i(vdd) - ibiascell + ibsum)/20
let ibua = 1e6*ibsum/20
echo "ib_ua = $&ibua"
echo "supply_ma_per_opamp = $&iop"
* voltage injection run
ac dec 20 10k 20g
* current injection run
* Move each probe's drive from its voltage source to its current source in place, as
* vinj=0 and iinj=1 would give, since alterparam needs a reset that parses the whole circuit
* again.
let k = 1
while k <= 5
  foreach case t r
    alter @v.x{$case}{$&k}.vdmp[acmag] = 0
    alter @v.x{$case}{$&k}.vdmn[acmag] = 0
    alter @v.x{$case}{$&k}.vcm2[acmag] = 0
    alter @i.x{$case}{$&k}.idmp[acmag] = 0.5
    alter @i.x{$case}{$&k}.idmn[acmag] = -0.5
    alter @i.x{$case}{$&k}.icm2[acmag] = 1
  end
  foreach case u s
    alter @v.x{$case}{$&k}.vcm1[acmag] = 0
    alter @i.x{$case}{$&k}.icm1[acmag] = 1
  end
  let k = k + 1
end
ac dec 20 10k 20g
echo "opamp_loop: both injection runs done"
let pmdm = 1000
let pmcm = 1000
let k = 1
while k <= 5
  foreach case t r
    * differential loop
    let vx = ac1.v(x{$case}{$&k}.outp) - ac1.v(x{$case}{$&k}.outn)
    let vy = ac1.v(x{$case}{$&k}.fbp) - ac1.v(x{$case}{$&k}.fbn)
    let tv = -vx/vy
    let iy = -(ac2.i(v.x{$case}{$&k}.vdmp) - ac2.i(v.x{$case}{$&k}.vdmn))
    let ix = 1 - iy
    let ti = ix/iy
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let vs = ac1.v(x{$case}{$&k}.sump) - ac1.v(x{$case}{$&k}.sumn)
    setplot ac2
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    let beta = mag(vs/vy)
    * read a margin that can't be measured as -1000 deg, never the last copy's, and wrap
    * the unwrapped phase into one turn, since it can start a turn away at 10 kHz
    let pm = -1000
    unlet ugf phu
    meas ac ugf when tmag=1 fall=1
    meas ac phu find tph at=ugf
    meas ac b10 find beta at=10e6
    meas ac t10k find tmag at=10e3
    meas ac b10k find beta at=10e3
    let pm = 180 + phu - 360*floor((phu + 360)/360)
    * op-amp gain from the loop gain and the feedback factor at 10 kHz
    let gain = 20*log10(t10k/b10k)
    let ugfm = ugf/1e6
    echo "i{$&k}_{$case}_beta = $&b10"
    echo "i{$&k}_{$case}_ugf_mhz = $&ugfm"
    echo "i{$&k}_{$case}_pm_deg = $&pm"
    echo "i{$&k}_{$case}_dc_gain_db = $&gain"
    if pm < pmdm
      let pmdm = pm
    end
  end
  * cm2 loop
  foreach case t r
    let vx = ac1.v(x{$case}{$&k}.cm2c)
    let vy = ac1.v(x{$case}{$&k}.cm2o)
    let tv = -vx/vy
    let iy = -ac2.i(v.x{$case}{$&k}.vcm2)
    let ix = 1 - iy
    let ti = ix/iy
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    let pm = -1000
    unlet ugf phu
    meas ac ugf when tmag=1 fall=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu - 360*floor((phu + 360)/360)
    let ugfm = ugf/1e6
    echo "i{$&k}_{$case}_cm2_ugf_mhz = $&ugfm"
    echo "i{$&k}_{$case}_cm2_pm_deg = $&pm"
    if pm < pmcm
      let pmcm = pm
    end
  end
  * cm1 loop
  foreach case u s
    let vx = ac1.v(x{$case}{$&k}.cm1c)
    let vy = ac1.v(x{$case}{$&k}.cm1o)
    let tv = -vx/vy
    let iy = -ac2.i(v.x{$case}{$&k}.vcm1)
    let ix = 1 - iy
    let ti = ix/iy
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    let pm = -1000
    unlet ugf phu
    meas ac ugf when tmag=1 fall=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu - 360*floor((phu + 360)/360)
    let ugfm = ugf/1e6
    echo "i{$&k}_{$case}_cm1_ugf_mhz = $&ugfm"
    echo "i{$&k}_{$case}_cm1_pm_deg = $&pm"
    if pm < pmcm
      let pmcm = pm
    end
  end
  let k = k + 1
end
* fail a run that measured no crossing
* Both start at 1000, so a run whose loops never crossed unity would otherwise read as a pass.
if pmdm >= 1000
  echo "opamp_loop: no differential crossing measured, pm_dm_deg reads -1000"
  let pmdm = -1000
end
if pmcm >= 1000
  echo "opamp_loop: no common-mode crossing measured, pm_cm_deg reads -1000"
  let pmcm = -1000
end
echo "pm_dm_deg = $&pmdm"
echo "pm_cm_deg = $&pmcm"
.endc
.end
