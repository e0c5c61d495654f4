# Model against the settling run with the TDC read from tables

The loop model now takes its TDC as a table of k and sign against offset, each side as measured, and the stand-in's band through the same three fine codes. The loop bench restores r from the TDC step that its own `tdc` deck measures, in the settling run and in the model alike. The `tdc` deck of this tree does not write its continuous table yet, so the bench stops with "no TDC table" at the model step, after every other figure. The comparisons below were therefore made by hand. `whelk_model settle` ran on each bench run's own parameter file and entry, with the TDC given in one of three forms, against the same run's phase record. The settling and overshoot errors are taken as the bench takes them.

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
