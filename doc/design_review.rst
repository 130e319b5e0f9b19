Design review
=============

The plan was reviewed before design work started. Each finding below has a failing case worked by hand, the fix taken into the plan, and the test or run that will cover it. No covering run exists yet, so every finding stands as open until its bench lands.

==== ============================================================ ========= ============================================================ ===================================== ========
#    Failing case                                                 Severity  Fix                                                          Covered by                            State
==== ============================================================ ========= ============================================================ ===================================== ========
R1   A single common-mode loop through both stages latches high.  serious   Two loops with one inversion each (cm1, cm2).                opamp_loop, rail-preset start-up      open
R2   Whole-unit rounding moves the corner by about 4 %.           serious   Whole units plus one fractional unit, 0.1 % coefficients.    synthesis test                        open
R3   Feedback factors 0.25 to 0.48 leave 49 degrees at I4.        serious   Summing-node MIM pads every factor to about 0.25.            opamp_loop on all five integrators    open
R4   The sequencer powers up unknown with en high.                serious   rst_n, two-flop en synchroniser cleared by en low.           ctrl_bench                            open
R5   The bridged I1, I3, I5 network settles slower than one loop. minor     Settling budgeted on the coupled network, 190 MHz loop.      step at I3 at ss_hot, model_match     open
R6   A strong reset switch raises the feedback factor to 1.       minor     Weak reset switch, 50 kohm or more.                          opamp_loop reset case                 open
R7   vcm at VDD/4 clips the negative peak at 1.08 V.              minor     vcm is an input at 0.30 V, decoupled on chip.                filter benches print output CM        open
R8   No reference drove the common-mode refresh.                  minor     The op-amp makes r1, g1 and g2 from replicas.                filter benches print output CM        open
R9   A frozen phase leaves summing nodes with no DC path.         minor     1 Gohm DC path or a transient operating point.               opamp_loop, filter_noise print CM     open
R10  A 100 us ramp misses 5 us when timed from its start.         minor     Ramps timed from vdd at 99 %, en toggles from en.            bias_startup                          open
R11  A 45/55 clock cuts settling and adds image.                  minor     Duty cycle 47 to 53 %.                                       crossing runs at 47 and 53 %          open
R12  60 dB of gain gives 0.4 % integrator loss.                   minor     64 dB at every corner.                                       op-amp block bench                    open
R13  Long switches cost 3 to 4 mW of clock power.                 minor     4 mW clock budget, switches checked at both ss corners.      power row, switch bench               open
R14  A whole-filter run nears 8 CPU minutes, 48 at 10 ps steps.   minor     Maximum step set, one ss_cold run timed.                     CPU time of each whole-filter run     open
S1   No transistor bench carries 0.6 Vpp at slow or fast corners. serious   0.6 Vpp tone at every corner with gain, THD and CM rows.     not built, listed as pending          open
S2   The noise estimate omits op-amp noise folded by sampling.    serious   Fold each op-amp's full-band noise into 0 to 40 MHz.         not built, listed as pending          open
S3   A bias that never starts passes the 1 % settling row.        serious   Compare with a started solution, settle in 0.5 us of en.     not built, listed as pending          open
==== ============================================================ ========= ============================================================ ===================================== ========

Findings S1 to S3 come from a second reading of the plan. No simulation has shown or cleared them yet.
