# Loop bench restore at the step's preset: lock at ff, agreement lost

The loop bench restores the settling run from the chord code of the band that
holds 1.0 GHz, which reads 1.33, 0.94 and 1.68 % high at tt, ss and ff on the
transistor DCO. At ff the run therefore starts with a frequency error,
overshoots 133 % and ends with its lock flag low.

We tried restoring what the chip's new calibration holds instead: the code
moved to the target through the 64-code step measured on transistors, and c
from the step's secant, with the stand-in drawn through five points. One
`signoff sim` of the loop bench a corner (schematic TDC and bias, behavioural
DCO and divider) gave a restored code within 0.015 % of 1.0 GHz, lock at
every corner and overshoots of 18, 28 and 20 % at tt, ss and ff. The model's
agreement rows then missed: settling 56 % at ss, overshoot 32 % at ss and 22 %
at ff. With the small overshoot the comparison is set by differences of
13 to 26 ps, below one TDC step, where the run's TDC reads 5 to 15 ps apart
from the deck's table (the skew of the pending item `tdc_loop_skew`). The
settling run at ss with xtrtol 3 or 1, to test that skew, ran 2.5 and 3.5
times slower than at 7 and was stopped before its end, so the bench corner
would pass its 20-minute budget.

The bench keeps the chord restore until the settling run reads the TDC as
its deck does within the bench's time budget.
