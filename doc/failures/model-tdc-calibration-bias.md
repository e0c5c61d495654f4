# TDC step calibration reads high in the loop model

`whelk_model calibration` at tt (provisional parameters, seed 1) cold-starts
`whelk_ctrl` at all six points from eight DCO start phases and reads the
calibrated r over the register port. With the ramped fine code of the current
`tdc_cal`, r came out -3.8 to +16.8% off the model's own TDC step, with a mean
of +6.2%, against the plan's ±6% for the TDC step. The earlier version, with
the 3-bit LFSR alone on the fine code, gave -0.45 to +10.5% (mean +5.4%) in
the same run. The DCO gain calibration stays within -1.0 to +1.8%. A high r
raises Kp and Ki by the same factor, which is why the calibrated bandwidth
comes out at 2.2 to 2.5 MHz rather than 2 MHz.

The model's TDC is not the cause. Over the calibration window of each cold
start (cycles 1900 to 2950), the share of TDC words in range equals the share
of divided edges that lie within 16 steps of their reference edge, 0.0905 to
0.1019 against the 0.0883 that an even spread of phases gives. The counting
is right, and the divided-edge phases themselves are not spread evenly within
one run of about 1000 samples. Two bands off, the slip is about 0.65 ns a
cycle at N = 10 and 1.35 ns at N = 5, against a range of 0.88 ns.

Not fixed here, since the fix belongs to the calibration logic. A run long
enough to sweep the phases evenly, or a ramp that is matched to the slip, are
the candidates. The `calibration` run gives the figure to check a change
against.
