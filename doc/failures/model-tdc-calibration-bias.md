# TDC step calibration reads high in the loop model

`whelk_model calibration` at tt (provisional parameters, seed 1) cold-starts
`whelk_ctrl` at all six points from eight DCO start phases. The r that the
code-density calibration reported was -0.45 to +10.5% off the model's own TDC
step, with a mean of +5.4%, against the plan's ±6% for the TDC step. The DCO
gain calibration stayed within -1.0 to +1.8%. The high r raises Kp and Ki by
the same factor, and it is the main reason why the calibrated bandwidth comes
out at 2.1 to 2.5 MHz rather than 2 MHz.

The window of 32 steps in the model is exact, and stale words never read in
range, so the counting itself is unbiased for a uniform spread of entry
phases. The spread is not uniform. Two bands off, the divided edge slips by
about 0.65 ns a cycle past a 0.88 ns window, and the LFSR on the fine LSBs moves
the slip by only about 10 ps a cycle, so the phase at which each wrap enters
the window follows a slow, nearly fixed rotation over the 60 or so wraps of
one run. Each pass then gives one or two hits in a pattern that depends on the
point and the start phase, not the 1.36 that the window and slip give on
average.

Not fixed here, since the fix belongs to the calibration logic. Larger steps
on the fine LSBs, or a start phase that moves by a fraction of the slip from
wrap to wrap, would spread the entry phases. The `calibration` run gives the
figure to check a change against.
