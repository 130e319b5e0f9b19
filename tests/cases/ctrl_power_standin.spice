* Sequencer stand-in with a known power
* It draws 5 mA until 0.95 us and 1 mA after, so its power after ready is 1.2 mW at 1.2 V.
.subckt ctrl clk en rst_n bias_en rst ready vdd vss
idraw vdd vss pwl(0 5m 0.95u 5m 0.96u 1m)
vbias bias_en vss pwl(0 0 0.1u 0 0.1002u {vdd})
vready ready vss pwl(0 0 0.9u 0 0.9002u {vdd})
vrst rst vss pwl(0 {vdd} 0.9u {vdd} 0.9002u 0)
.ends ctrl
