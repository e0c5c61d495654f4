# Band choice and tracking left a band that held the target

The band choice moved a preset above 192 into the next band up, and one
below 64 into the next band down, whatever the moved preset came to. Band
tracking did the same in the loop. Both assume that neighbouring bands
overlap. At 0.6 times the design fine gain the logic bench's DCO has a fine
range of 42.6 MHz against a band spacing of 52 to 80 MHz. N = 5 is reached
only at fine 210 of band 0, and the move to band 1 ended in `cal_fail`. At
N = 10 the choice landed at the bottom of band 8, and tracking stepped back to
band 7, which can't reach 1.0 GHz, so lock was never flagged.

A preset is now moved only when the moved preset stays inside 0 to 255, and
`band_track` counts a fine code outside its window only when the shift by the
spacing keeps it inside 0 to 255. Both cold starts lock (35.0 and 33.9 µs, `logic` bench, the Verilated RTL around the loop model on the tt plant).
`tb_band_track` checks the tracking side with a spacing of 327 and 240 codes.
