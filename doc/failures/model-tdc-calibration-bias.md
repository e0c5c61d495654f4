# TDC step calibration read high in the loop model

`whelk_model calibration` at tt (provisional parameters, seed 1) cold-starts `whelk_ctrl` at all six points from eight DCO start phases and reads the calibrated r over the register port. With the ramped fine code of the first `tdc_cal` it read -3.8 to +16.8 % off the model's own TDC step, with a mean of +6.2 %. A high r raises Kp and Ki by the same factor, so the calibrated bandwidth came out at 2.2 to 2.7 MHz instead of 2 MHz.

## Cause

Code density was counted against the reference period, but the TDC words sample the phase of the divided clock. A reference edge finds a divided edge within the 32-step window with the probability 32·step/Tdiv, not 32·step/Tref. The DCO runs two bands above the target during the run, so Tdiv is shorter than Tref by the offset, and r read high by that offset: about 7 % at N = 10 and 13 % at N = 5 at tt. We checked it in the model by counting, over each calibration window, the divided edges that lay within 16 steps of their reference edge. That share matched the in-range share of the TDC words in every run (0.0905 to 0.1019 against 0.0883 for an even spread over Tref), and it matched 32·step/Tdiv. The unit bench could not show it, because its plant wrapped the divided edge around the reference period.

## Fix

`tdc_cal` now counts the divided edges D over the same span as the samples (from one entry into the range to the next) and computes r = hits·2^15 / D, which is step/Tref whatever the offset. The unit bench's plant now runs a divided clock with its own period and counts its edges, and it has a case at a 14 % offset where the share of in-range words reads 12 % high while r stays within 5 %.

| run (model, seed 1, 48 cold starts) | mean r error | rms r error | worst |
|---|---|---|---|
| provisional tt file, first `tdc_cal` | +6.2 % | | +16.8 % |
| provisional tt file, r over D, ramp kept | +0.3 % | 3.8 % | |
| tt parameters of the model bench (schematic), final `tdc_cal` | -0.7 % | 2.2 % | 5.2 % |
| ss parameters, final `tdc_cal` | +1.0 % | 1.7 % | 4.8 % |
| ff parameters, final `tdc_cal` | +1.1 % | 4.0 % | 13.2 % |

The ff figure is the worst because the bands are about 75 MHz apart there, so two bands off is a 15 to 30 % offset. Fewer samples then fall in the window on each wrap, and the count is closer to a coin toss. The fine-code dither was chosen on these runs (failure note "tdc_cal: slips that divide the period stall the code density").
