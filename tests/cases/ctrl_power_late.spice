* Sequencer stand-in ready too late
* ready rises at 1.1 us, after the power window opens at 1 us.
.subckt ctrl clk en rst_n bias_en rst ready vdd vss
rdraw vdd vss 1.2k
vbias bias_en vss pwl(0 0 0.1u 0 0.1002u {vdd})
vready ready vss pwl(0 0 1.1u 0 1.1002u {vdd})
vrst rst vss pwl(0 {vdd} 1.1u {vdd} 1.1002u 0)
.ends ctrl
