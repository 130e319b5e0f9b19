# sawladder

sawladder is the receive-channel filter of an automotive wired-link transceiver. It is a double-sampled, fully differential, fifth-order elliptic switched-capacitor lowpass in IHP SG13G2 at 1.2 V. Its -3 dB corner is 10 MHz, and its 40 MHz clock gives 80 MS/s because both clock phases transfer charge. It sits between the VGA and the ADC and takes its 0.30 V common mode from the ADC's reference.

```
          +---------------------------- sawladder -----------------------------+
 vinp --->| input pair --> I1 <==> I2 <==> I3 <==> I4 <==> I5 ---------------->|--> voutp
 vinn --->| (1+z^-1)        \______C13_____/ \______C35_____/                  |--> voutn
 vcm  --->| (0.30 V, decoupled)                                                |
 clk  --->| clkgen --> p1 p1d p2 p2d (every switch)                            |
 en   --->| ctrl (kit cells) --> bias_en, rst                bias --> ib1..ib5 |--> ready
 rst_n -->|                                                                    |
          +--------------------------------------------------------------------+
```

## Ports

| Port | Direction | Use |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 Vpp full scale |
| voutp, voutn | out | differential output to the ADC's sampler |
| vcm | in | 0.30 V common-mode reference |
| clk | in | 40 MHz clock, 47 to 53 % duty, high is phase 1 |
| en | in | enables the bias and starts the sequence |
| rst_n | in | system reset, asynchronous assert and synchronous release |
| ready | out | high once the filter has left reset |
| vdd, vss | supply | 1.08 to 1.32 V |

## State of the design

Only the switch cell (nsw) is drawn so far. The op-amp, its common-mode feedback, the clock generator, the bias, the sequencer, the synthesis script, the ladder and every filter bench are still to be built. `signoff/pending` lists each of them, and every row of the specification, with its reason. No row is met yet, so the table of results below is empty.

| Row | Limit | Figure | Run |
|---|---|---|---|
| every row | as the specification | not measured yet | none |

The measurement code that the filter benches will use is written and tested. `measure/spectrum.tcl` computes the response of a sampled impulse response by DFT relative to its DC gain, and the THD of a coherent record.

## Building and testing

You need the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice, tclsh with tcllib, and `signoff`, the project's sign-off command. `signoff` is a tool this project needs, and it is not part of the repository.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell into `build/netlist/` |
| `make test` | runs the tcltest suites, then `signoff run` on every configuration in `signoff/` |
| `bash .ci/run` | installs the Debian packages, builds from source and runs `make test` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints. While you design, run one bench at one corner with `signoff sim signoff/sawladder.toml BENCH --corner tt`.
