# DCO bench run time

The band sweep ran as two ngspice runs a corner, coarse 0 to 15 and 16 to 31, each window stepping the coarse and the fine code together. The time step ceiling was fixed at 15 ps below coarse 16 and 10 ps above, and ngspice held nearly every step at that ceiling, so a window had 64 to 199 steps a cycle where 50 are enough. The whole bench took about 54,000 steps at tt, 579 s of CPU on the shared machine and about 7 minutes a corner in CI. Without the ceiling the step control alone gave 14 to 30 steps a cycle and read every band 1 to 3 % slow, so the ceiling has to stay.

The sweep then ran each fine code (0 and 255) in five runs of consecutive coarse codes (0 to 3, 4 to 7, 8 to 15, 16 to 23 and 24 to 31), so that every window followed a coarse step alone. A coarse step settles to within 0.05 % of the period in 2 ns, while a fine step from 0 to 255 crept by 0.4 % over the 5 ns after it, which read the old band tops slightly low. Each run took its step ceiling from the run before it, with 60 steps a cycle at the frequency extrapolated to the top of its own stretch, and its window held 2 ns of settling and three periods at the last frequency of the run before. A run that still fell short of 50 steps a cycle was rerun once with the ceiling from its measured frequencies. The drift runs took their ceiling from the band they measured.

| run | steps | CPU a run |
|---|---|---|
| old bench, first cut, tt | 54,000 | 579 s |
| new bench, final design, tt at 27, -40 and 125 °C | 31,300 at 27 °C | 246 s |
| new bench, final design, the fifteen runs of a sign-off | 28,800 (ss) to 34,200 (ff) | 273 s |

The CPU figures are `signoff sim` runs on the shared machine, which was loaded by other simulations throughout. By the same ratio a corner should take about 3.5 minutes in CI, still above the 2-minute aim. The rest of the time goes into the 64 windows themselves, each of which needs its settling time and three periods.

For CI on two cores the bench was cut again. Pins that stay put in a run are held through 50 ohm alone, and only the code pins that change keep their kit buffers, which saved 14 % of a run. The sweep and drift decks use the KLU solver, which gave the same frequencies to seven digits in three quarters of the time. The three drift temperatures run in one deck. Each stretch then aimed at 52 steps a cycle at its extrapolated top (60 before), and its windows hold two periods after 2.5 ns of settling in place of three after 2 ns. The first stretch takes a 30 ps step at fine 0 and 25 ps at fine 255 (20 ps before), which still gives 56 and 52 steps a cycle at the top of that stretch at ff.

Both choices move the figures a little, for reasons that a hand run at tt showed (schematic, coarse 12 and fine 128 from the operating point, 14 ns). With trap, a cycle reads short by about 3.3/N^2 of a period at N steps a cycle, the phase error of the trapezoidal rule:

| steps a cycle | 30 | 40 | 50 | 60 | 80 | 150 |
|---|---|---|---|---|---|---|
| frequency (MHz) | 1004.63 | 1006.02 | 1006.90 | 1007.36 | 1007.78 | 1008.16 |

After a coarse step of one code at fine 255 (codes 7 to 10, 16 ns windows at 8 ps) the period that ends 1.1 ns after the step reads 1.1 to 1.4 % slow, the next 0.15 %, and the bands then creep by another 0.05 to 0.1 % over 10 ns. The old windows averaged that tail from 2 to 5 ns, and the new ones from 2.5 to 4.5 ns.

| figure at tt | old bench | new bench |
|---|---|---|
| f_min_mhz | 314.546 | 314.447 |
| f_max_mhz | 1586.10 | 1585.71 |
| band_overlap_min | 0.5350 | 0.5325 |
| fine_range_mhz_min | 91.820 | 91.768 |
| drift_pct_per_k | 0.01074 | 0.01080 |
| steps | 31,255 | 24,617 |
| CPU, run side by side | 366 s | 237 s |

A mismatch sample feeds only the overlap row, which counts seams below 1.0 GHz, so it skips the drift and runs the stretches whose seams all lie above 1.05 GHz with 20 steps a cycle and 1 ns of settling. Those bands read about 1 % low, and only their place above the counted seams matters.

A first version of that change held the idle pins through 50 ohm in the mismatch samples too, and sample 8 then read every band 3 to 5 % high and an overlap of 0.54 against 0.47. The kit draws its mismatch in instance order, and the stretches had two or three buffers ahead of the cells, so runs of the same sample saw different DCOs. A sample's decks then kept all fifteen buffers ahead of the cells, as before, so every run of a sample saw the cells that the old bench saw.

