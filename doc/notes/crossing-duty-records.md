# Crossings: the duty crossings never reached the whole filter

## What was seen

`make crossings` rewrote filter_impulse's deck with the clock high for 47 % and 53 % of the period and pointed a copy of the configuration at that deck. filter_impulse and filter_thd have since become command benches (`tclsh benches/filter_impulse.tcl`, `tclsh benches/filter_thd.tcl`) that write their own decks from `benches/filter_fixture.spice`, so the rewritten deck was never read. The fixture's clock line also holds its high time once now, where the script expected three, so the script stopped before any run.

## Cause

A duty is no corner and no parameter that the command benches take. The fixture's clock is a fixed pulse, and the benches find the fixture through the project's root, which `benches/characterise.tcl` takes from its own place on disk.

## Fix

A duty crossing writes `build/crossings/NAME/`, a copy of the project's root in which `benches/` is a real folder and every other entry a link to the project's own. In that copy

- the fixture's clock is high for the duty's share of the 25 ns period less one 0.2 ns edge (11.55 ns at 47 %, 13.05 ns at 53 %), so its rise stays where the impulse and the tone records start,
- filter_impulse and filter_thd read their records through `crossings/phase_record.tcl` before the project's measurements see them.

The crossing's configuration is a copy of `signoff/sawladder.toml` whose two whole-filter commands run the copy. An including file can't change a bench, which is why it is a copy. clkgen_edges needs no copy, since its deck takes the duty as a parameter (`--at duty=0.53`). Nothing in the product changes.

## Reading each phase's end

The project's measurements sample a record every 12.5 ns from a clock rise, 0.1 ns before each clock edge at 50 % duty. At 47 % the clock falls 11.75 ns after it rises, so every second sample would land 0.65 ns after the short phase has ended, as the next one begins. `phase_record.tcl` writes a record whose point at rise plus k half periods holds the output at the end of phase k, at the rise for even k and duty times 25 ns after it for odd k, both 0.1 ns before the clock's own mid-supply crossing. At 50 % it gives the project's samples back. filter_impulse's record at ff_hot_low (`make crossings`, commit 8a4dd20, 2026-12-24), read through the phase record at 50 %, gives every figure as the bench printed it. Read as if its clock were at 53 %, every second sample 0.75 ns late, the same record's stopband floor falls from 34.0 to 30.3 dB and its first notch from 46.9 to 45.0 dB. A shift of that size moves the figures by decibels.

The model that filter_impulse and filter_thd run beside the transistors takes its windows from clock_skew, whose clock stays at 50 %. At a duty crossing the model's rows (model_f3db, model_thd, image_agreement) therefore compare a 50 % model with the transistors at the crossing, and are no crossing figures. A window of the long phase at 53 % lies above the 12.5 ns that the model's window reader accepts, so clock_skew is not rewritten.

## State

tests/crossings.test holds the phase record to a ramp with known answers at 47, 50 and 53 %, and the bench copy's clock and commands.
