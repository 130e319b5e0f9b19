Design review
=============

The plan was reviewed before design work started. Each finding below has a failing case worked by hand, the fix taken into the plan, and the test or run that covers it. The state says what that run showed. Figures name the run that made them (``signoff sim`` of one bench at one corner, ``signoff run`` of a whole configuration, or ``make crossings``). The whole-filter figures are from ``signoff run signoff/sawladder.toml`` of 2026-12-23, with the extracted intcore in I3.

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
     - open: ctrl is written with rst_n and the cleared synchroniser, its bench is not written yet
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
     - open: the 0.6 Vpp tone passes without clipping at tt, ss_hot and ff_cold, but gives -45.8 dBc at ss_cold (swing_thd, -50 dBc), and its output common mode sits 30.8 mV above vcm at ss_hot (swing_cm, 30 mV)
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
     - missed: filter_impulse takes 43 CPU minutes at tt with a 100 ps maximum step; the note on the filter's CPU time holds the trials
   * - S1
     - No transistor bench carries 0.6 Vpp at slow or fast corners.
     - serious
     - 0.6 Vpp tone at every corner with gain, THD and CM rows.
     - filter_thd at every corner (rows swing_gain, swing_thd, swing_cm)
     - open: built at every corner; the gain of the large tone is within 0.073 dB of the small tone's everywhere, THD misses at ss_cold (-45.8 dBc against -50) and the output common mode at ss_hot (30.8 mV against 30), both in signoff/pending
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
     - open: the model is not written yet; filter_thd gives -58.52 dBc at tt as its reference
   * - D5
     - The image bench took only two branches' twin ratios and no op-amp parameters.
     - serious
     - Each image sample measures every twin pair and the skew in one deck and the five op-amp networks in the same command.
     - image
     - open: the image bench waits for the model; twin_ratio gives every pair of the input branch and I1 to I5 (sigma 0.097 % or less against 0.11 %) and clock_skew gives 5.9 ps of sigma against 10 ps (a mean of -35 ps), each over 30 samples at tt
   * - D6
     - 3sigma of a Rayleigh-like image is kind, and the every-corner filter_thd adds whole-filter runs to CI.
     - minor
     - image prints its worst sample too, crossings are the ones listed, CPU minutes are tabled.
     - image, doc/crossings.md, the README's table of CPU minutes
     - open: the README tables the CPU minutes of every bench at every corner; filter_thd takes 113 to 129 CPU minutes a corner and the 30 opamp_loop samples 275, so one sign-off run takes over two hours on 8 cores against the 30 minutes that CI aims at (see the note on CI's run time); the image and its worst sample wait for the model

Findings S1 to S3 come from a second reading of the plan, and D1 to D6 from its review of the drawn core, the model and the logic.
