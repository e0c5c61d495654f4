# TDC table short of its span at ff, and its sign flip too coarse

The first `model` bench runs on the sense-amplifier TDC stopped in `whelk_measure tdc-table`: at tt the table's sign changed between 1.83 and 4.87 ps, a gap over the 2 ps that the check allows, and at ff the table ran only from -333.9 to +336.9 ps against the ±350 ps it must cover. Both benches run the `tdc` deck with `full = 0`, which skips the flip bisection of the `tdc` bench's own rows.

## Cause

With `full = 0` the deck made two flip tests, which bracket the flip within about 0.18 of a step, 5 ps at tt. The code edges come from tap timing and are always placed 0.5 ps either side, but the flip is bracketed only by the cycles the deck measures. At ff the step is 20.9 ps, so 16 steps end near 334 ps, and the only measured cycle beyond was the +350 ps cycle that carries dither code 7, which the table leaves out.

## Fix

With `full = 0` the deck now makes six flip tests, and its outer ramp cycles aim at ±375 ps, the +375 ps cycle being repeated for the dither. At ff the divider copy still lands 3 to 8 ps from the aim of a flip test, so the bracket there stayed at -3.14 to +1.85 ps after six tests and at -2.8 to +1.85 ps after ten (hand runs of the deck with `full = 0` on the model bench's ff netlist, schematic). Ten tests over-resolved the flip at tt, where the sign then read 1 at 2.80 ps and 0 at 2.88 ps, so six were kept. `whelk_measure tdc-table` takes a separate gap for a change of the sign alone (`--sign-gap-ps`), and the loop and model benches allow a quarter of the measured step there, 5.2 ps at ff, while every change of the count must still lie within 2 ps. The model puts the flip half way across the bracket, so at ff it may sit up to 2.5 ps from where a finer search would find it. The tables then pass at tt, ss and ff (69, 53 and 79 points, flips at +2.9, +3.5 and -0.6 ps, hand runs of the deck, schematic). With `full = 0` the deck at ff still finds 2 of its measured cycles whose count differs from the edges placed from tap timing (`table_mismatches`, CI run of commit a30b82d), a figure that no row judges.
