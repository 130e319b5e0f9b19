# Op-amp and common-mode feedback

Each of the five integrators uses one `opamp` and one `cmfb`. The op-amp is a two-stage amplifier. Its first stage is a telescopic cascode with a PMOS input pair, so that the inputs can sit at the 0.30 V common mode. Its second stage is an NMOS common-source driver on each side with a PMOS current-source load, Miller-compensated by a 0.73 pF cap_cmim in series with an 850 ohm rppd nulling resistor. You feed it 20 uA into `ib` from the filter's bias cell. A diode-connected NMOS terminates that current, and every other current and bias voltage in the cell is mirrored from it.

The two stages have separate common-mode loops, each with one inversion. cm1 drives the gates of the first stage's NMOS loads and holds the first-stage output common mode at r1. cm2 drives NMOS devices in parallel with the second-stage drivers and holds the output common mode at vcm. The op-amp makes the three references that cmfb needs from replicas at its own bias. r1 is the gate voltage of one driver finger at its nominal current, g1 the gate voltage of one load finger at its nominal current, and g2 the gate voltage of one cm2 finger at its nominal current. Each replica is one finger of the device it copies, fed by a whole number of PMOS units.

cmfb senses both common modes with capacitors. The op-amp transfers charge on both phases, so cmfb is double-sampled. Set a senses on p1 and refreshes on p2, and set b does the opposite. For the output loop each sensing capacitor (0.22 pF) joins an output to cm2, and each refreshing capacitor is charged between vcm and g2. For the first-stage loop each sensing capacitor (55 fF) joins a first-stage output to cm1, and each refreshing capacitor is charged between r1 and g1. Every switch is an NMOS of 4 um by 0.13 um driven to vdd. The top plates face cm1 and cm2.

## Ports

| Cell | Port | Direction | Use |
|---|---|---|---|
| opamp | inp, inn | in | inputs, common mode near 0.30 V |
| opamp | outp, outn | out | outputs, 0.15 to 0.45 V per side; outp rises with inp |
| opamp | o1p, o1n | out | first-stage outputs for cmfb; o1n drives outp's driver |
| opamp | cm1 | in | first-stage common-mode control, near g1 |
| opamp | cm2 | in | output common-mode control, near g2 |
| opamp | r1, g1, g2 | out | replica references for cmfb |
| opamp | ib | in | bias current from vdd, 20 uA at tt from the bias cell |
| opamp | vdd, vss | supply | 1.08 to 1.32 V |
| cmfb | outp, outn, o1p, o1n | in | sensed nodes |
| cmfb | cm1, cm2 | out | controls to the op-amp |
| cmfb | r1, g1, g2, vcm | in | targets and nominal controls of the refresh |
| cmfb | p1, p2 | in | non-overlapping phases at vdd level, clk high is phase 1 |
| cmfb | vdd, vss | supply | vss is the switches' bulk |

## Loop results

The bench `opamp_loop` holds every integrator's op-amp in its frozen transfer phase (p1 high, p2 low) and in reset, where a weak switch of 0.15 um by 4 um (112 kohm at tt, 64 kohm at ff_cold, passing 0.3 V) sits across each integrating cap. Each side carries cint from output to summing node, csum from summing node to ground and cload from output to ground. The loop is broken by a Middlebrook double injection, a series voltage source and a shunt current source at the break, run once each. The differential loop is broken at the outputs, each common-mode loop between cmfb's output and the op-amp's control input. The summing nodes and the control nodes get their operating point through 1 GH inductors, which are shorts at DC and open from 0.2 Hz up (see the note on gate leakage through a 1 Gohm DC path). The feedback factor is the summing-node swing over the output swing at 10 MHz, and the DC gain is the loop gain at 10 kHz over the feedback factor at 10 kHz.

These figures come from `signoff sim` of opamp_loop on 2026-12-24, one corner at a time, on the schematics of nsw, opamp, cmfb and bias, with ib from the bias cell at the corner and the ladder's capacitor file (load per side is cload, the feedback network comes on top). pm_dm_deg and pm_cm_deg are the worst over all cases.

| Corner | Integrator | Feedback factor | Load per side | Loop unity-gain frequency | Margin, transfer | Margin, reset | DC gain | Input common mode |
|---|---|---|---|---|---|---|---|---|
| tt | I1 | 0.231 | 2.13 pF | 104.8 MHz | 78.4 deg | 78.1 deg | 68.9 dB | 0.332 V |
| tt | I2 | 0.237 | 3.51 pF | 102.2 MHz | 70.3 deg | 70.1 deg | 68.9 dB | 0.332 V |
| tt | I3 | 0.243 | 3.20 pF | 102.5 MHz | 67.3 deg | 67.1 deg | 68.9 dB | 0.332 V |
| tt | I4 | 0.234 | 3.01 pF | 102.8 MHz | 73.0 deg | 72.7 deg | 68.9 dB | 0.332 V |
| tt | I5 | 0.234 | 1.97 pF | 106.1 MHz | 77.6 deg | 77.3 deg | 68.9 dB | 0.332 V |
| ss_hot | I1 | 0.233 | 2.13 pF | 74.9 MHz | 78.6 deg | 78.4 deg | 62.9 dB | 0.349 V |
| ss_hot | I2 | 0.238 | 3.51 pF | 73.0 MHz | 70.9 deg | 70.7 deg | 62.9 dB | 0.349 V |
| ss_hot | I3 | 0.244 | 3.20 pF | 73.1 MHz | 68.0 deg | 67.9 deg | 62.9 dB | 0.349 V |
| ss_hot | I4 | 0.235 | 3.01 pF | 73.4 MHz | 73.4 deg | 73.2 deg | 62.9 dB | 0.349 V |
| ss_hot | I5 | 0.236 | 1.97 pF | 75.6 MHz | 77.8 deg | 77.7 deg | 62.9 dB | 0.349 V |
| ss_cold | I1 | 0.233 | 2.13 pF | 74.8 MHz | 77.5 deg | 77.2 deg | 70.6 dB | 0.338 V |
| ss_cold | I2 | 0.239 | 3.51 pF | 72.8 MHz | 69.6 deg | 69.3 deg | 70.6 dB | 0.338 V |
| ss_cold | I3 | 0.244 | 3.20 pF | 72.7 MHz | 66.7 deg | 66.6 deg | 70.6 dB | 0.338 V |
| ss_cold | I4 | 0.236 | 3.01 pF | 73.2 MHz | 72.2 deg | 71.9 deg | 70.6 dB | 0.338 V |
| ss_cold | I5 | 0.236 | 1.97 pF | 75.5 MHz | 76.8 deg | 76.5 deg | 70.6 dB | 0.338 V |
| ff_cold | I1 | 0.228 | 2.13 pF | 144.7 MHz | 77.8 deg | 77.3 deg | 71.8 dB | 0.324 V |
| ff_cold | I2 | 0.234 | 3.51 pF | 141.3 MHz | 69.3 deg | 68.9 deg | 71.8 dB | 0.324 V |
| ff_cold | I3 | 0.241 | 3.20 pF | 142.1 MHz | 66.0 deg | 65.9 deg | 71.8 dB | 0.324 V |
| ff_cold | I4 | 0.231 | 3.01 pF | 142.2 MHz | 72.0 deg | 71.7 deg | 71.8 dB | 0.324 V |
| ff_cold | I5 | 0.232 | 1.97 pF | 147.1 MHz | 76.8 deg | 76.4 deg | 71.8 dB | 0.324 V |

| Corner | cm2 loop unity-gain frequency | cm2 margin, worst | cm1 loop unity-gain frequency | cm1 margin, worst | Output common mode above vcm | First-stage common mode | ib | Supply per op-amp | pm_dm_deg | pm_cm_deg |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.9 MHz or more | 119.0 deg | 5.9 MHz or more | 93.4 deg | 31.7 to 31.7 mV | 0.383 V | 20.3 uA | 2.87 mA | 67.1 | 93.4 |
| ss_hot | 3.4 MHz or more | 93.1 deg | 4.2 MHz or more | 76.0 deg | 48.5 to 48.5 mV | 0.385 V | 23.2 uA | 2.89 mA | 67.9 | 76.0 |
| ss_cold | 4.3 MHz or more | 112.6 deg | 5.5 MHz or more | 90.6 deg | 37.5 to 37.5 mV | 0.422 V | 12.3 uA | 1.55 mA | 66.6 | 90.6 |
| ff_cold | 4.3 MHz or more | 122.4 deg | 6.9 MHz or more | 94.2 deg | 24.2 to 24.2 mV | 0.373 V | 19.9 uA | 3.17 mA | 65.9 | 94.2 |

The rows loop_dm (60 degrees) and loop_cm (45 degrees) hold at every corner. Three budgets of the architecture do not hold yet. The loop unity-gain frequency is 73 to 76 MHz at ss_hot and ss_cold against 190 MHz, the DC gain is 62.9 dB at ss_hot against 64 dB, and the output common mode sits 24 to 49 mV above vcm because the replicas do not match the drivers' drain voltages. The supply per op-amp counts its ib and not the bias cell's core. The note on the loop bandwidth gives the redesign's trials and its candidate. The common-mode loops cross over at 3 to 7 MHz, slower than the clock, so a common-mode step from switch charge settles over several periods. Each of these has a note in doc/notes.

## Start-up from the rails

The bench `opamp_rails` runs I1's network in reset with cmfb clocked at 40 MHz, once with the op-amp outputs preset to vdd and once to vss, and prints where the output common mode settles after 2 us (high_cm_v, low_cm_v), the larger distance from 0.30 V (rails_cm_error_mv) and how far it still moved over the last microsecond (rails_cm_drift_mv). The transient starts from the preset values with every other node at 0 V, because the operating point with the outputs forced to a rail does not converge, and the preset top rail is 1.08 V.

| Corner | Settled from 1.08 V | Settled from 0 V | Larger distance from 0.30 V | Drift over the last microsecond, worst of both |
|---|---|---|---|---|
| tt | 0.3284 V | 0.3288 V | 28.8 mV | 2.0 mV |
| ss_hot | 0.3365 V | 0.3392 V | 39.2 mV | 2.8 mV |
| ss_cold | 0.3342 V | 0.3348 V | 34.8 mV | 2.7 mV |
| ff_cold | 0.3246 V | 0.3246 V | 24.6 mV | 1.3 mV |

Both starts return to the same common mode, which is the op-amp's own offset from vcm (see the note on replica finger widths). These figures come from `signoff sim` of opamp_rails on 2026-12-24, one corner at a time, with ib from the bias cell and I1's network from the ladder's capacitor file.
