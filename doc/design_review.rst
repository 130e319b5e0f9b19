Design review
=============

The plan was reviewed before design work started. Each finding below has a failing case worked by hand, the fix taken into the plan, and the test or run that covers it. The state says what that run showed. Figures name the run that made them (``signoff sim`` of one bench at one corner, ``signoff run`` of a whole configuration, or ``make crossings``). The whole-filter figures in R1 to D6 are from ``signoff run signoff/sawladder.toml`` of 2026-12-23 and those in L1 to L7 from ``signoff sim`` runs of 2026-12-24, each with the extracted intcore in I3.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A single common-mode loop through both stages latches high.
     - serious
     - Two loops with one inversion each (cm1, cm2).
     - opamp_loop (loop_cm), opamp_rails (row rails_start)
     - closed: the output common mode returns within 41.0 mV of vcm from either rail at every corner (opamp_rails), loop_cm 81.1 deg or more at every corner (opamp_loop)
   * - R2
     - Whole-unit rounding moves the corner by about 4 %.
     - serious
     - Whole units plus one fractional unit, 0.1 % coefficients.
     - tests/synthesis.test
     - closed: the quantised network is within 0.0013 dB of the prototype in the passband and 0.0092 dB in the stopband
   * - R3
     - Feedback factors 0.25 to 0.48 leave 49 degrees at I4.
     - serious
     - Summing-node MIM pads every factor to about 0.25.
     - opamp_loop on all five integrators, table in doc/opamp.md
     - closed for margin: factors 0.23 to 0.24, loop_dm 65.9 deg or more at every corner; the 190 MHz loop budget is missed (68 MHz at ss_hot)
   * - R4
     - The sequencer powers up unknown with en high.
     - serious
     - rst_n, two-flop en synchroniser cleared by en low.
     - ctrl_bench
     - closed: ctrl_bench's self-checking bench gives 0 failures and its reset test from unknown flops with en high gives 0 unknown outputs (rows ctrl_failures and ctrl_reset, ``.ci/run`` of 33c72e8)
   * - R5
     - The bridged I1, I3, I5 network settles slower than one loop.
     - minor
     - Settling budgeted on the coupled network, 190 MHz loop.
     - ladder_settling at ss_hot (row coupled_settling)
     - open: 6.51 % short at 11 ns against 0.1 % at ss_hot
   * - R6
     - A strong reset switch raises the feedback factor to 1.
     - minor
     - Weak reset switch, 50 kohm or more.
     - opamp_loop reset case, core_loop_reset on the extracted core
     - closed: reset margins within 0.5 deg of the transfer phase at every corner (opamp_loop), 63.7 deg or more on the extracted core (``signoff run signoff/intcore.toml``)
   * - R7
     - vcm at VDD/4 clips the negative peak at 1.08 V.
     - minor
     - vcm is an input at 0.30 V, decoupled on chip.
     - filter_thd at every corner (rows swing_thd, swing_cm)
     - open: with the ADC's samplers on both phases the 0.6 Vpp tone gives -75.1 dBc of THD or better at every corner (swing_thd, ``signoff sim`` of filter_thd, 2026-12-24), but its output common mode sits 38 to 65 mV above the reference against 30 mV (swing_cm, see L2)
   * - R8
     - No reference drove the common-mode refresh.
     - minor
     - The op-amp makes r1, g1 and g2 from replicas.
     - opamp_loop (rows output_cm, output_cm_mismatch), filter_thd (swing_cm)
     - open: the replicas hold the output common mode within 44.3 mV of vcm without mismatch and 51.1 mV in the worst of 30 mismatch samples, against 30 mV; the fix is in the note on the op-amp's output common mode
   * - R9
     - A frozen phase leaves summing nodes with no DC path.
     - minor
     - DC path or a transient operating point.
     - opamp_loop, filter_noise print the input CM
     - closed: both benches use 1 GH inductors as DC paths and print input CM 0.32 to 0.34 V
   * - R10
     - A 100 us ramp misses 5 us when timed from its start.
     - minor
     - Ramps timed from vdd at 99 %, en toggles from en.
     - bias_startup
     - closed: startup 0.064 us or less at every corner, origins printed (bias_startup)
   * - R11
     - A 45/55 clock cuts settling and adds image.
     - minor
     - Duty cycle 47 to 53 %.
     - clkgen_edges at 47 % (row clock_window), crossings duty47 and duty53
     - closed for the clock: the window is 11.05 ns or more at 47 % at every corner (clkgen_edges), and 11.25 ns at 53 % at tt (make crossings); the whole filter was not run at either duty
   * - R12
     - 60 dB of gain gives 0.4 % integrator loss.
     - minor
     - 64 dB at every corner.
     - opamp_loop prints the DC gain
     - open: 61.9 dB at ss_hot, 68.8 dB at tt (opamp_loop, see the note on the op-amp's gain when hot)
   * - R13
     - Long switches cost 3 to 4 mW of clock power.
     - minor
     - 4 mW clock budget, switches checked at both ss corners.
     - switch_time at ss_hot and ss_cold (row switch_time_constant), power row (filter_thd)
     - closed: the largest branch settles with 0.543 ns at ss_hot and 0.528 ns at ss_cold against 0.6 ns (switch_time); power 17.98 mW at tt against 30 mW
   * - R14
     - A whole-filter run nears 8 CPU minutes, 48 at 10 ps steps.
     - minor
     - Maximum step set, run time recorded.
     - CPU minutes of every bench in the README
     - missed: filter_impulse takes 12.8 to 14.2 CPU minutes a corner and filter_thd 16.3 to 21.4, with the sequencer co-simulated and filter_thd's two tones in one run, within the 25 minutes a run that CI allows (``.ci/run`` of 3ec10fc, 2026-12-25); the notes on the filter's CPU time and on CI's run time hold the trials
   * - S1
     - No transistor bench carries 0.6 Vpp at slow or fast corners.
     - serious
     - 0.6 Vpp tone at every corner with gain, THD and CM rows.
     - filter_thd at every corner (rows swing_gain, swing_thd, swing_cm)
     - open: built at every corner; the gain of the large tone is within 0.004 dB of the small tone's and the THD -75.1 dBc or better everywhere, and the output common mode misses against the reference at every corner, in signoff/pending (``signoff sim`` of filter_thd, 2026-12-24)
   * - S2
     - The noise estimate omits op-amp noise folded by sampling.
     - serious
     - Fold each op-amp's full-band noise into 0 to 40 MHz.
     - filter_noise, tests/noise.test (fold-one-pole and its neighbours)
     - closed: each op-amp's .noise is folded into 0 to 40 MHz and weighted by its noise gains; the folding step matches a one-pole source's known answer; snr 50.10 dB or more at every corner
   * - S3
     - A bias that never starts passes the 1 % settling row.
     - serious
     - Compare with a started solution, settle in 0.5 us of en.
     - bias_startup (rows startup, bias_settle)
     - closed: the current is held against a started solution of the same corner, and a bias that never starts gives no crossing and fails; bias_settle 0.064 us or less at every corner
   * - D1
     - intcore held every loop inside it, so no deck could cut one.
     - serious
     - intcore's ports split each loop (fbp fbn from outp outn, cmo1 cmo2 from cmi1 cmi2), joined in the ladder.
     - core_loop and the core's rows in signoff/intcore.toml
     - closed: on the extracted core the differential margin is 63.8 deg or more, the common-mode margins 78.0 and 96.4 deg or more, the reset case 63.7 deg or more, at every corner (``signoff run signoff/intcore.toml``)
   * - D2
     - A flat intcore would keep old op-amp sizes and still pass LVS.
     - serious
     - intcore's schematic instantiates the opamp and cmfb cells; corners first, then crossings, then the drawing.
     - LVS of intcore against its hierarchical schematic
     - closed: LVS matches 104 devices against the schematic that instantiates opamp and cmfb (``signoff run signoff/intcore.toml``)
   * - D3
     - An unmended crossing miss as a NAME:spec row fails the run, and a passives crossing as a corner reruns every row.
     - serious
     - Mended crossings stay as project rows, unmended misses go to doc/crossings.md and a pending key with no colon, passive crossings run outside CI.
     - make crossings, doc/crossings.md
     - open: every block bench ran at its crossings and doc/crossings.md records each; ladder_settling misses at all three corner crossings and filter_impulse was not run at its five, both listed in signoff/pending under keys with no colon
   * - D4
     - A linear model cannot fail its linearity record.
     - serious
     - The model takes the op-amp's static transfer and slew rate, and its THD is compared with filter_thd's.
     - a project row on the model's THD against filter_thd at tt
     - open: the model's THD is -91.3 dBc against the transistors' -84.9 dBc at tt, 6.4 dB apart against 3 dB after three recorded attempts (``signoff sim`` of filter_thd at tt, 2026-12-24, and the note on the model's distortion)
   * - D5
     - The image bench took only two branches' twin ratios and no op-amp parameters.
     - serious
     - Each image sample measures every twin pair and the skew in one deck and the five op-amp networks in the same command.
     - image
     - closed: every image sample measures the 22 twin pairs, the skew and both phases' windows in one deck and characterises the five op-amps, and the image is 0.000195 (-74.2 dBc) at 3 sigma over 30 samples (``signoff sim`` of image at tt, 2026-12-24)
   * - D6
     - 3sigma of a Rayleigh-like image is kind, and the every-corner filter_thd adds whole-filter runs to CI.
     - minor
     - image prints its worst sample too, crossings are the ones listed, CPU minutes are tabled.
     - image, doc/crossings.md, the README's table of CPU minutes
     - open: the README tables the CPU minutes of every bench at every corner, read from /proc by ``make test``; image prints its worst sample, 0.000165 (sample 19); ``.ci/run`` of 3ec10fc took 30.0 minutes on 8 cores and 175.0 CPU minutes of sign-off runs, at the 30 minutes that CI aims at with no time to spare (see the note on CI's run time)

   * - L1
     - The ADC's sampler loaded the output on one phase only, gated by clk, and kicked it just before phase 2's branches sampled it.
     - serious
     - The ADC samples on both phases, each sampler gated by the filter's s1 or s2 (buffered p1d and p2d), in every whole-filter bench.
     - filter_impulse at every corner (DC sum, corner, ripple and notches against the synthesis), filter_thd (row image_no_mismatch)
     - closed for the load: the DC sum is 0.2995 against 0.3000 and the ripple 0.21 to 0.40 dB at every corner, and the line at 40 MHz less the tone is -97.6 dBc at tt (``signoff sim`` of filter_impulse and filter_thd, 2026-12-24, and the note on the ADC's load); the notches stay at 12.4 and 18.2 MHz against 12.7 and 17.1 MHz, moved by the op-amps' settling along the delay-free path through I1, I3 and I5 in the 6.2 ns that the bench's input edge leaves before the sampling edge, which the model now holds and the op-amp's redesign is to shorten (the note on the notch substitution); with the schematic core in I3 the corner is 9.946 MHz against the drawn core's 9.945 MHz, 0.012 % apart, so the drawn core does not lower it (the note on the drawn core and the filter's corner)
   * - L2
     - The filter's charge lifts vcm, and swing_cm was judged against the lifted pin.
     - serious
     - Common-mode rows against the reference, rows on vcm's DC shift and its ripple, the output common mode at vcm.
     - filter_impulse (rows vcm_shift and vcm_ripple), filter_thd (row swing_cm against the reference), a copy of switch_time at the filter's levels
     - open: vcm's ripple is cut from 90.5 mV to under 10 mV by dummy switches and decoupling, but its DC shift (5 to 27 mV) and the output common mode against the reference stay unmet until the op-amp's output offset is mended; switch_time at the filter's levels misses at ss_cold (the note on slow switches at ss_cold); the op-amp's candidate K10 holds its output 5 to 18 mV above vcm in opamp_loop against 24 to 49 mV, still over the 3 mV of vcm_shift, and was not run in the whole filter (the note on the loop bandwidth)
   * - L3
     - The model held one typed window for both phases, no switch resistance and no ADC load.
     - serious
     - Each phase's window, each branch's switch resistance and the sampler's charge, measured in the same command.
     - filter_impulse (row model_f3db), filter_thd at tt (rows model_thd and image_agreement), image
     - closed for the corner and the image: model_f3db is within 0.80 % at every corner, and the model's image with no mismatch agrees with the transistors' below -80 dBc at tt; model_thd stays open (D4)
   * - L4
     - Copies made with m share one mismatch draw, so output_cm_mismatch mixes an artefact with the r1 replica's real offset.
     - serious
     - Every multiple device with fingers or separate instances, the replicas sized for the output's budget.
     - opamp_loop's 30 samples (row output_cm_mismatch)
     - open: output_cm_mismatch is 48.9 mV at its worst of 30 samples at tt with ib from the bias cell (``signoff sim`` of opamp_loop, 2026-12-24); the op-amp's candidate K10, with every multiple device written with fingers and a replica drain for the output common mode, gives 26.5 mV at its worst on the same bench, and waits for its drawn core and the whole filter's runs (the note on the loop bandwidth)
   * - L5
     - clkgen's paths from clk to the two phase gates differ by one inverter, a -35 ps systematic skew.
     - minor
     - An inverter on one side against a pass gate of equal delay on the other.
     - clock_skew (rows clock_skew and clock_skew_mean)
     - closed: the mean skew is -2.58 ps and its sigma 5.78 ps over 30 samples at tt, and clock_window stays met at every corner (``signoff sim`` of clock_skew and clkgen_edges, 2026-12-24, and the note on clkgen's matched paths)
   * - L6
     - The array's p and n units did not share the centroid that the layout script claimed.
     - minor
     - The pattern or the comment made true.
     - tests/layout.test
     - closed: the whole units of both sides share row 1.538 and column 3, the fractional plates sit 0.07 pitch apart along the row, and the core still passes DRC, LVS and its rows (``signoff run signoff/intcore.toml``, 2026-12-24)
   * - L7
     - The op-amp's block benches feed ib from an ideal 20 uA, while the filter's bias gives 12.2 to 22.9 uA over the corners.
     - serious
     - Every block bench takes ib from the bias cell, and the bias is designed for what the op-amps need.
     - opamp_loop, core_loop, opamp_rails, filter_noise and the model's characterisation with the bias cell
     - open: every block bench now takes ib from the bias cell at its corner through benches/bias_feed.spice (``signoff sim`` of opamp_loop, core_loop, opamp_rails and filter_noise at every corner, 2026-12-24, and the note on the block benches' ideal bias); at ss_cold the drawn core's loop crosses at 68.8 MHz against 91.9 MHz, every loop row holds, model_f3db at ss_cold moves from 0.72 % to 0.47 %, and snr at ss_hot falls to 49.98 dB against 50 dB, now pending; the bias keeps its constant-gm law, since a law that follows absolute temperature narrows only the spread between ss_hot and ss_cold (the note on the bias's temperature law)
   * - C1
     - A continuous-time multisine sees the passband tilt up, 0.53 dB of ripple at tt.
     - serious
     - Input phases at clk's edges, the network's phases a hold later.
     - filter_multitone (ripple_continuous), clkgen_edges (clock_hold)
     - closed: 0.405 dB at worst, ss_cold (``signoff run``, 2026-12-25)
   * - C2
     - The datasheet said the ADC's sampler opens after the output is frozen, and never said where the distortion rows are read.
     - minor
     - Each row's reading instant stated.
     - the datasheet's ADC timing and results
     - closed

Findings S1 to S3 come from a second reading of the plan, D1 to D6 from its review of the drawn core, the model and the logic, and L1 to L7 from a review of the landed filter against an ideal bilinear elliptic.
