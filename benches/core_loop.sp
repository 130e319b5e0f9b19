core_loop: loop gains of the drawn integrator core
* The core (I3's op-amp, its cmfb and its integrating array) runs in its frozen
* transfer phase (p1 high, p2 low) with I3's summing-node and load capacitance,
* once as it transfers and once with the weak reset switch across the array.
* Each loop is broken at the core's own ports: the differential loop between the
* outputs and the array's bottom plates (outp to fbp, outn to fbn), and the two
* common-mode loops between cmfb's outputs and the op-amp's control inputs
* (cmo1 to cmi1, cmo2 to cmi2). A Middlebrook double-injection probe (a series
* voltage source and a shunt current source at the break, run once each) gives
* each loop gain.
* Each probe has a copy of the core to itself. The drawn core is not exactly
* symmetric, so a common-mode probe in the same copy would leak into the
* differential reading: at tt it took the differential loop gain at 10 kHz from
* 56 dB to 38 dB, while the op-amp's own gain stayed at 69 dB.
* The summing nodes and the cmfb outputs carry an explicit DC path, a 1 GH
* inductor, so that the operating point is the one the switched-capacitor loops
* keep. Gate leakage of tens of pA would shift the nodes through a 1 Gohm resistor.

.include $ROOT/spice/ladder_caps.spice
* The core's configuration carries intcore alone, so the bias cell comes from its netlist.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/benches/bias_feed.spice

* Injection amplitudes, switched between the two runs
.param vinj=1 iinj=0

* Side of a square cap_cmim of value c (farads), area and fringe included
.func mimside(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}

* One core with its probes
* dm, cm1 and cm2 enable the probe at the outputs, at cmi1 and at cmi2.
* rst holds the weak reset switch on.
.subckt coreloop vdd vcmsrc csum=3p cload=3.4p dm=0 cm1=0 cm2=0 rst=0
* drive vcm through 1 kohm and feed ib from the filter's bias cell
rvcm vcmsrc vcm 1k
xfeed ib vdd 0 bias_feed
vp1 p1 0 {vdd}
vp2 p2 0 0
vrst rstg 0 {rst*vdd}
xcore sump sumn outp outn fbp fbn cmo1 cmo2 cmi1 cmi2 vcm p1 p2 ib vdd 0 intcore
* differential probe between the outputs and the bottom plates
vdmp fbp outp dc 0 ac {dm*vinj/2}
vdmn fbn outn dc 0 ac {-dm*vinj/2}
idmp 0 outp dc 0 ac {dm*iinj/2}
idmn 0 outn dc 0 ac {-dm*iinj/2}
* probes between cmfb's outputs and the op-amp's control inputs
vcm1 cmi1 cmo1 dc 0 ac {cm1*vinj}
icm1 0 cmo1 dc 0 ac {cm1*iinj}
vcm2 cmi2 cmo2 dc 0 ac {cm2*vinj}
icm2 0 cmo2 dc 0 ac {cm2*iinj}
* I3's summing-node capacitance and load, the array is inside the core
xcsp sump 0 cap_cmim w={mimside(csum)} l={mimside(csum)} m=1
xcsn sumn 0 cap_cmim w={mimside(csum)} l={mimside(csum)} m=1
xclp fbp 0 cap_cmim w={mimside(cload)} l={mimside(cload)} m=1
xcln fbn 0 cap_cmim w={mimside(cload)} l={mimside(cload)} m=1
* weak reset switches across the array, as in the ladder
xrsp fbp rstg sump 0 sg13_lv_nmos w=0.15u l=10u ng=1 m=1
xrsn fbn rstg sumn 0 sg13_lv_nmos w=0.15u l=10u ng=1 m=1
* Starting guesses for the operating point, the schematic's at ss_cold. From
* zero, Newton's method finds no operating point for the extracted core at
* ss_cold, where the DC loops this bench closes through ideal sources and 1 GH
* inductors start from every device off. The guesses only start the iteration.
.nodeset v(sump)=0.357 v(sumn)=0.357 v(outp)=0.357 v(outn)=0.357 v(fbp)=0.357 v(fbn)=0.357
.nodeset v(cmo1)=0.355 v(cmi1)=0.355 v(cmo2)=0.488 v(cmi2)=0.488 v(ib)=0.422
* start the bias cell on its branch with current
.nodeset v(xfeed.xbias.ngate)=0.5
* DC paths: summing nodes to the bottom plates, cmfb outputs to the level
* their refreshed caps give, target plus sensed common mode minus reference
ldcp sump fbp 1g
ldcn sumn fbn 1g
ecm1 t1 0 vol='v(xcore.g1) + (v(xcore.o1p) + v(xcore.o1n))/2 - v(xcore.r1)'
lcm1 cmo1 t1 1g
ecm2 t2 0 vol='v(xcore.g2) + (v(fbp) + v(fbn))/2 - v(vcm)'
lcm2 cmo2 t2 1g
.ends coreloop

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.3

* Transfer phase with the differential, cm2 and cm1 probes, then the same three in reset
xt vdd vcmsrc coreloop csum={csum3} cload={cload3} dm=1
xv vdd vcmsrc coreloop csum={csum3} cload={cload3} cm2=1
xu vdd vcmsrc coreloop csum={csum3} cload={cload3} cm1=1
xr vdd vcmsrc coreloop csum={csum3} cload={cload3} dm=1 rst=1
xw vdd vcmsrc coreloop csum={csum3} cload={cload3} cm2=1 rst=1
xs vdd vcmsrc coreloop csum={csum3} cload={cload3} cm1=1 rst=1

.option method=gear reltol=1e-4

.control
set num_threads=1
* operating point
op
echo "core_loop: operating point done"
let vin = (v(xt.sump) + v(xt.sumn))/2
let vout = (v(xt.outp) + v(xt.outn))/2
let vo1 = (v(xt.xcore.o1p) + v(xt.xcore.o1n))/2
echo "input_cm_v = $&vin"
echo "output_cm_v = $&vout"
echo "stage1_cm_v = $&vo1"
* voltage injection run
ac dec 20 10k 20g
* current injection run
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10k 20g
echo "core_loop: both injection runs done"
* differential loop, transfer then reset
foreach case t r
  let vx = ac1.v(x{$case}.outp) - ac1.v(x{$case}.outn)
  let vy = ac1.v(x{$case}.fbp) - ac1.v(x{$case}.fbn)
  let tv = -vx/vy
  let iy = -(ac2.i(v.x{$case}.vdmp) - ac2.i(v.x{$case}.vdmn))
  let ix = 1 - iy
  let ti = ix/iy
  let tl = (tv*ti - 1)/(tv + ti + 2)
  setplot ac2
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  * read a margin that can't be measured as -1000 deg, never the last copy's, and wrap
  * the unwrapped phase into one turn, since it can start a turn away at 10 kHz
  let pm = -1000
  unlet ugf phu
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  meas ac t10k find tmag at=10e3
  let adm = mag((ac1.v(x{$case}.outp) - ac1.v(x{$case}.outn))/(ac1.v(x{$case}.sump) - ac1.v(x{$case}.sumn)))
  meas ac a10k find adm at=10e3
  let pm = 180 + phu - 360*floor((phu + 360)/360)
  let ugfm = ugf/1e6
  let t10kdb = 20*log10(t10k)
  let a10kdb = 20*log10(a10k)
  echo "{$case}_ugf_mhz = $&ugfm"
  echo "{$case}_loop_gain_10k_db = $&t10kdb"
  echo "{$case}_opamp_gain_10k_db = $&a10kdb"
  let pm_{$case} = pm
end
echo "pm_dm_deg = $&pm_t"
echo "pm_reset_deg = $&pm_r"
* cm2 loop, worst of transfer and reset
let pmcm2 = 1000
foreach case v w
  let vx = ac1.v(x{$case}.cmo2)
  let vy = ac1.v(x{$case}.cmi2)
  let tv = -vx/vy
  let iy = -ac2.i(v.x{$case}.vcm2)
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
  echo "{$case}_cm2_ugf_mhz = $&ugfm"
  echo "{$case}_cm2_pm_deg = $&pm"
  if pm < pmcm2
    let pmcm2 = pm
  end
end
* cm1 loop, worst of transfer and reset
let pmcm1 = 1000
foreach case u s
  let vx = ac1.v(x{$case}.cmo1)
  let vy = ac1.v(x{$case}.cmi1)
  let tv = -vx/vy
  let iy = -ac2.i(v.x{$case}.vcm1)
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
  echo "{$case}_cm1_ugf_mhz = $&ugfm"
  echo "{$case}_cm1_pm_deg = $&pm"
  if pm < pmcm1
    let pmcm1 = pm
  end
end
echo "pm_cm1_deg = $&pmcm1"
echo "pm_cm2_deg = $&pmcm2"
.endc
.end
