# Model against the settling run with the TDC read from tables

The loop model now takes its TDC as a table of k and sign against offset, each side as measured, and the stand-in's band through the same three fine codes. The loop bench restores r from the TDC step that its own `tdc` deck measures, in the settling run and in the model alike. Attempts 1 to 3 were made on the first TDC cell, before the `tdc` deck wrote its continuous table, so they were compared by hand. Attempt 4 is the bench's own comparison on the sense-amplifier cell. `whelk_model settle` ran on each bench run's own parameter file and entry, with the TDC given in one of three forms, against the same run's phase record. The settling and overshoot errors are taken as the bench takes them.

## Attempts

1. The CI runs of the low-noise DCO (r from the 30 ps design step, 1 GHz restore), with the TDC from each settling run's own words. `whelk_measure tdc-words` pairs every word of the controller trace with the phase error of its compared edge, less the dither delay in force at that edge, and writes the pairs as a table sorted by offset.
2. The `loop` bench runs of this branch (r from the measured step, 4 GHz restore), with the ideal form of the TDC from the deck's first-cycle edges and sign flip, as the bench gave it before.
3. The same runs, with the TDC from their own words as in attempt 1.

| attempt | corner | settling run: settling, overshoot | model: settling, overshoot | settling error | overshoot error | modulation error |
|---|---|---|---|---|---|---|
| 1 | tt | 320.2 ns, 98.5 % | 350.1 ns, 97.6 % | 9.4 % | 0.9 % | 54.4 % |
| 1 | ss | 300.2 ns, 71.2 % | 450.1 ns, 81.6 % | 49.9 % | 14.7 % | 90.1 % |
| 1 | ff | 330.1 ns, 126.7 % | 440.1 ns, 124.8 % | 33.3 % | 1.5 % | 57.9 % |
| 2 | tt | 320.2 ns, 99.4 % | 340.1 ns, 103.6 % | 6.2 % | 4.2 % | 34.6 % |
| 2 | ss | 440.2 ns, 72.7 % | 430.1 ns, 75.0 % | 2.3 % | 3.2 % | 80.3 % |
| 2 | ff | 420.1 ns, 126.6 % | 380.1 ns, 132.4 % | 9.5 % | 4.6 % | 36.8 % |
| 3 | tt | 320.2 ns, 99.4 % | 330.1 ns, 105.1 % | 3.1 % | 5.7 % | 56.2 % |
| 3 | ss | 440.2 ns, 72.7 % | 350.1 ns, 65.8 % | 20.5 % | 9.4 % | 32.7 % |
| 3 | ff | 420.1 ns, 126.6 % | 440.1 ns, 135.2 % | 4.8 % | 6.8 % | 27.1 % |

The runs of attempts 2 and 3 are one `signoff sim` of the `loop` bench a corner of this tree (`loop_tt_b`, `loop_ss_b` and `loop_ff_b`), with the schematic TDC and bias and the behavioural DCO and divider. The specification asks for 20 % on each error. With the measured r restored, settling and overshoot meet it at every corner in attempt 2, and everywhere but the settling at ss in attempt 3. The modulation misses in every attempt, by 27 to 90 %.

Attempts 2 and 3 were repeated on the last runs of the bench (`loop_tt_c`, `loop_ss_d` and `loop_ff_d`, the settling run at ss unchanged), whose figures the loop notes give.

| TDC form | corner | settling run: settling, overshoot | model: settling, overshoot | settling error | overshoot error | modulation error |
|---|---|---|---|---|---|---|
| first-cycle edges | tt | 530.2 ns, 108.7 % | 330.1 ns, 100.7 % | 37.7 % | 7.3 % | 34.6 % |
| first-cycle edges | ff | 410.1 ns, 125.1 % | 380.1 ns, 132.4 % | 7.3 % | 5.8 % | 54.2 % |
| words | tt | 530.2 ns, 108.7 % | 340.1 ns, 100.2 % | 35.8 % | 7.8 % | 50.4 % |
| words | ff | 410.1 ns, 125.1 % | 360.1 ns, 132.3 % | 12.2 % | 5.7 % | 38.9 % |

## Cause

The settling run's TDC is not a table. Its words at tt in attempt 3 read k = 0 from -39 to +37 ps, while k ≥ 1 already appears from -21 ps on the early side, so the same offset reads 0 or 1 by the previous cycle's code. That is the memory of the design review's finding 18, and no table of offset alone can hold it. The loop then sits on the early side near the k = 0 to 1 edge rather than at the sign flip, with a noiseless limit cycle of 54, 72 and 49 ps peak to peak in the 32 cycles before the modulation at tt, ss and ff. The model's limit cycle on the same tables is 31, 13 and 22 ps over its last 64 cycles. The 0.35-step modulation is 9.9 to 13.6 ps at its peak, so in the run it is buried in the limit cycle, and the fitted transfer takes much of the limit cycle's own motion, which is not periodic at the tone. The settling errors also move with the tail of the limit cycle against the 30 ps band: the words table brings tt within 3 % but moves ss from 2 % to 21 %. The settling run itself moves as much. A later tt run of the bench (`loop_tt_c`), whose preset point read the loop's DCO 0.11 MHz slower, settled in 530 ns with 108.7 % overshoot and a 77 ps limit cycle, and the model, unchanged at 330 to 340 ns, then missed by 36 to 38 % with either table.

## Fix

No model form meets the modulation row against this TDC. The repaired cell, whose first code edges lie at ±1 step with a memory of at most 0.15 step in continuous cycles, feeds the model its table through `tdc_parameters`, and the bench then prints the three rows itself. The rows stay open until that run.

## Attempt 4, on the sense-amplifier TDC

The CI run of commit a30b82d ran the `loop` bench at tt, ss and ff on the repaired cell, with the model's TDC from the deck's continuous table (schematic TDC and bias, behavioural DCO and divider in the settling run, the model on the same corner's parameters).

| corner | settling run: settling, overshoot | model: settling, overshoot | settling error | overshoot error | modulation error | run's error before the sine, peak to peak | model's limit cycle, peak to peak |
|---|---|---|---|---|---|---|---|
| tt | 340.2 ns, 106.2 % | 400.1 ns, 99.9 % | 17.6 % | 6.0 % | 44.5 % | 52.2 ps | 22.7 ps |
| ss | 350.2 ns, 74.4 % | 370.1 ns, 74.3 % | 5.7 % | 0.1 % | 57.4 % | 62.6 ps | 16.7 ps |
| ff | 370.1 ns, 133.4 % | 400.1 ns, 130.4 % | 8.1 % | 2.3 % | 66.4 % | 59.6 ps | 25.3 ps |

The settling and overshoot rows are met at every corner. The modulation row is not. The run's error over the 32 cycles before the sine still holds the tail of its overshoot and spans 52 to 63 ps, against a sine of 7.3 to 13.8 ps.

The settling run's own words were read against the table as a cross-check (`whelk_measure tdc-words` on the same runs, each word against the phase error of its edge less the dither delay in force). Their shape matches the table, but not at the same offset: with the deck's edges, 30, 18 and 23 of the 99, 113 and 93 words within 2.5 steps of zero read a count that the table does not give at their offset (tt, ss, ff). Moving every offset by -10 ps at tt, -15 ps at ss and -5 ps at ff brings that down to 2, 4 and 5. With dither code 0 the loop's words at tt read k = 1 from -18.8 ps, where the table's early edge is at -27.0 ps. So the TDC in the settling run reads the divided edge about 0.25 to 0.4 of a step earlier against the reference than the pin crossings that the phase record takes, while the deck's offsets and the model's table have no such skew. The cause is not found. The stand-in gives `div` through a copy of the divider's output stage, as the deck does, and the two decks load `div` and `ref` alike (10 fF and a kit buffer). The model compares against a run whose TDC is shifted by this skew, which moves where the run's limit cycle sits on the table, and it may be part of the modulation miss. The skew stays in `signoff/pending` (`tdc_loop_skew`).
