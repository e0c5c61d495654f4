# DCO bench run time

The band sweep ran as two ngspice runs a corner, coarse 0 to 15 and 16 to 31, each window stepping the coarse and the fine code together. The time step ceiling was fixed at 15 ps below coarse 16 and 10 ps above, and ngspice held nearly every step at that ceiling, so a window had 64 to 199 steps a cycle where 50 are enough. The whole bench took about 54,000 steps at tt, 579 s of CPU on the shared machine and about 7 minutes a corner in CI. Without the ceiling the step control alone gave 14 to 30 steps a cycle and read every band 1 to 3 % slow, so the ceiling has to stay.

The sweep now runs each fine code (0 and 255) in five runs of consecutive coarse codes (0 to 3, 4 to 7, 8 to 15, 16 to 23 and 24 to 31), so that every window follows a coarse step alone. A coarse step settles to within 0.05 % of the period in 2 ns, while a fine step from 0 to 255 crept by 0.4 % over the 5 ns after it, which read the old band tops slightly low. Each run takes its step ceiling from the run before it, with 60 steps a cycle at the frequency extrapolated to the top of its own stretch, and its window holds 2 ns of settling and three periods at the last frequency of the run before. A run that still falls short of 50 steps a cycle is rerun once with the ceiling from its measured frequencies. The drift runs take their ceiling from the band they measure.

| run | steps | CPU a run |
|---|---|---|
| old bench, first cut, tt | 54,000 | 579 s |
| new bench, final design, tt at 27, -40 and 125 °C | 31,300 at 27 °C | 246 s |
| new bench, final design, the fifteen runs of a sign-off | 28,800 (ss) to 34,200 (ff) | 273 s |

The CPU figures are `signoff sim` runs on the shared machine, which was loaded by other simulations throughout. By the same ratio a corner should take about 3.5 minutes in CI, still above the 2-minute aim. The rest of the time goes into the 64 windows themselves, each of which needs its settling time and three periods.
