# Unit-cell DAC was too slow to simulate

With every fine unit as its own instance the DCO held about 640 PSP devices, and a 60 ns transient took 72 s. The sweep of 64 code windows would then have needed over 20 minutes a corner, far beyond the bench budget. Nearly all of that time is the model evaluation of the DAC devices, which sit at DC most of the time.

The coarse DAC keeps its unit cells as repeated instances, since its matching sets the band overlap. Each fine bit is one kit transistor of the fine unit geometry with `m` equal to its weight. The kit's mismatch model scales the threshold and mobility spread with 1/sqrt(m*w*l), so a bit of m = 2^k carries the same statistical spread as 2^k separate units. Only the spread between units inside one bit is lost, which no bench measures. The DCO now holds about 160 devices.
