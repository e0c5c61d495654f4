# The integrator glide was tuned to the earlier DCO's filter

`track_shift` moved the integrator after a quiet tracking step with a
constant of 16.4 µs, set between the slow constants of the earlier DCO's
coarse filter (12.7 µs at tt, 20.4 µs at ss). The split DCO fits 9.9 to
11.65 µs, and its bands are 52 MHz apart near 1.0 GHz against 34 MHz. Behind
a 4 µs filter the band then outran the glide by up to 0.19 of a band a
microsecond, and the `logic` bench's budget ramp (the Verilated RTL around the loop model on the tt plant) lost lock at its second band
step with the TDC saturated for 4 cycles.

The glide now moves 1/1024 of what is due each cycle, a constant of 10.2 µs.
Behind the fitted constants the ramps' worst phase error fell from 102 to
157 ps to 28 to 69 ps. Behind 4 µs the ramp holds with a worst error of 416
ps (416 to 452 ps with `--seed` 1 to 5), close to the TDC's 16 steps, and behind
40 µs with 208 ps.
