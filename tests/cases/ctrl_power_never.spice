* Sequencer stand-in never ready
* It holds ready low and rst high for the whole run.
.subckt ctrl clk en rst_n bias_en rst ready vdd vss
rdraw vdd vss 1.2k
vbias bias_en vss pwl(0 0 0.1u 0 0.1002u {vdd})
vready ready vss 0
vrst rst vss {vdd}
.ends ctrl
