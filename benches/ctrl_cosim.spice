* Sequencer co-simulated

* The whole-filter benches run ctrl's synthesised gates in Icarus through d_cosim in place of
* its kit cells, which act only until ready and cost their evaluation at every Newton iteration.
* The bridges refer to ground, and every bench holds vss at 0 V.
* A deck that includes this file needs "set xtrtol=7" before its tran line, since ngspice cuts
* trtol to 1 for the whole circuit once any XSPICE device is present.
.subckt ctrl clk en rst_n bias_en rst ready vdd vss

* Read the inputs at half the supply
* The bridge's 0.175 ns, the logic's 100 ps and the drive's 60 ps ramps stand for the kit cells'
* clock to output and their output edge. ready then crosses 0.6 V about 0.13 ns after the kit
* cells' time at tt.
aread [clk en rst_n] [clk_logic en_logic rst_n_logic] ctrl_read
.model ctrl_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.175n fall_delay=0.175n)

* Run the synthesised gates
* The shell packs the ports into one vector each way, the first node the highest bit.
* d_cosim puts each output 100 ps after the event that makes it, so the analog side meets the
* drive's edge as a breakpoint. With 1 ps it stepped past the logic's event, rejected the step
* at the edge and went back more than the logic's 10 ps tick, and ngspice's Icarus shim printed
* a time reversal as an error at ss_hot and ss_cold.
alogic [clk_logic en_logic rst_n_logic] [bias_en_logic rst_logic ready_logic] null ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/netlist/ctrl.vvp"] delay=100p

* Drive the outputs to the rails
adrive [bias_en_logic rst_logic ready_logic] [bias_en rst ready] ctrl_drive
.model ctrl_drive dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)

.ends ctrl
