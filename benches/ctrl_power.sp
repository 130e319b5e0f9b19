ctrl_power
* The sequencer's kit cells alone at 40 MHz, through reset and past ready, and their supply power
* after ready, which the whole-filter benches leave out once they co-simulate the sequencer.

.include $ROOT/build/netlist/ctrl.spice

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* Clock and sequence as in the whole-filter fixture
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 12.3n 25n)
vreset rst_n 0 pwl(0 0 20n 0 20.2n {vdd})
venable en 0 pwl(0 0 30n 0 30.2n {vdd})

* Sequencer
* Its outputs are still after ready, so their loads draw no power in the window.
xctrl clk en rst_n bias_en rst ready vdd vss ctrl

.save v(ready) v(bias_en) v(rst) v(vdd) i(vdd)
.option method=gear reltol=1e-4 chgtol=1e-13 klu

.control
* Step at most 25 ps
* The power at tt reads 7.196 uW with 25 ps and with 5 ps steps, but 6.82 uW with 50 ps and
* 6.67 uW with 100 ps.
tran 25p 1.2u 0 25p uic
meas tran ready_time when v(ready)=0.6 rise=1 td=50n
meas tran bias_time when v(bias_en)=0.6 rise=1 td=30n
* Average over 8 whole clock periods after ready
meas tran supply avg i(vdd) from=1u to=1.2u
meas tran supply_voltage avg v(vdd) from=1u to=1.2u
let ready_us = ready_time * 1e6
let bias_en_us = bias_time * 1e6
let sequencer_power_mw = -supply * supply_voltage * 1e3
print ready_us bias_en_us sequencer_power_mw
.endc
.end
