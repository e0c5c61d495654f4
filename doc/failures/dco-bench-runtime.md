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


## One operating point a code pair

The low-noise redesign of the DCO passes its offset and coarse current through an RC filter whose pole lies well below 1 MHz, so a band could no longer settle in the 2.5 ns that a window allowed after a coarse step. The sweep therefore steps no code inside a transient. One deck holds many code pairs, and its `.control` script sets the code sources with `alter`, runs a `tran` from a fresh operating point and writes `v(out)` for each pair in turn. The operating point settles every internal node, filtered or not, and the ring is started from `ra` as before. Its first period is still about 0.1 % slow (tt, near 1 GHz) and is dropped, and the next two are measured, with crossings found on a cubic through four samples. A DCO with a `byp` pin gets it held low through 50 ohm in every deck that instantiates it.

Each pair takes its time step from an estimate of its own frequency, for 55 steps a cycle, so that the trapezoid rule's phase error is nearly the same in every band. The estimates come from a map of coarse 0, 8, 16, 24 and 31 at fine 0 and 255, run first at 20 steps a cycle from a guess of 200 MHz to 2.8 GHz and interpolated on a parabola in the coarse code. A pair that still ends short of 50 steps a cycle, or of its edges, is run again with the step and stop time from what it read. The drift runs its three temperatures in the same way over eight periods, and the supply power is averaged over those periods.

The windowed sweep had read its worst seams at the ends of its stretches. The first band of a stretch started from the operating point, and the band below it came after a step and its slow creep, so the seams at coarse 3, 7 and 15 read up to 0.02 of the fine range low. From the operating point the overlaps run smoothly from band to band, and the least overlap lies elsewhere:

| seam at ss, 125 °C | 6 | 7 | 8 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|
| windowed sweep | 0.5406 | 0.5312 | 0.5491 | 0.5442 | 0.5273 | 0.5603 |
| operating point a pair | 0.5405 | 0.5423 | 0.5426 | 0.5467 | 0.5474 | 0.5479 |

A mismatch sample must see the same cells in every pair. ngspice draws the kit's mismatch at parse time in instance order, and `alter` draws nothing. In a check on sample 8 at tt, a deck that ran (7, 255), (8, 0), (3, 0) and (7, 255) again gave both (7, 255) runs, and a deck that held (8, 0) alone, the same frequencies to eight digits. The sample decks keep the fifteen pin buffers ahead of the cells, so a sample still holds the cells of the windowed sweep's sample of the same seed, and those three pairs read within 0.1 % of its windows.

A sample feeds only the overlap row, so it sweeps only the seams that the row counts. A map of coarse 0, 8 and 16 (and 24 and 31 when 16 starts below 1.0 GHz) places the sample's own seams. The sweep takes the top of the last band estimated below 0.5 GHz, every band above it, and the bottom of the first band estimated above 1.0 GHz, which is 26 to 30 pairs at tt. `whelk_measure overlap --bands seams` checks that the lowest and highest seams of that table lie outside 0.5 to 1.0 GHz. When one does not, the table grows by a band on that side and the missing pairs run (three of the ten samples at tt needed one more band).

Two settling runs follow the nominal sweep. They drive the code pins that change through 50 ohm and kit buffers, as the loop does, and hold the others through 50 ohm. `fine_settle_ns` steps the fine code from 64 to 191 in the band that puts 1.0 GHz nearest its middle, which toggles every fine bit as the major carry does, and runs 64 cycles past the step. `coarse_settle_ns` steps one band near 1.0 GHz at fine 128, the change that toggles most coarse bits (11 to 12 at tt). A DCO with `byp` gets it driven high for 160 ns from the code edge, and the run goes on for 480 cycles. Without `byp`, 160 cycles are run, and a record that still moves at its end is run again at 480. `whelk_measure settle` takes the frequency of every period, the final value as the mean of the last quarter of the periods after the step, and the settling as the time from the middle of the code edge to the end of the last period more than 1 % of the step from that value. The coarse run is also the function `dco_coarse_settle`, which the model bench can call after sourcing `benches/dco.sh`. Without a band table it maps the bands around 1.0 GHz itself.

The figures of the present DCO (schematic with estimated wire loads, no filter yet) moved as follows between the windowed sweep and this one, both `signoff sim` runs of the `dco` bench on this branch. The overlap rises where the windowed sweep's worst seam sat at the end of a stretch. The drift is a difference of two frequencies 10 °C apart. The windowed sweep read each of them over about four periods with linear crossings, which leaves about 0.001 %/K of read noise in the drift, and the ff values differ by 0.0007 %/K.

| figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| f_min_mhz | 314.447 | 314.254 | 270.112 | 269.851 | 351.122 | 350.894 |
| f_max_mhz | 1585.71 | 1588.01 | 1211.69 | 1213.67 | 2025.27 | 2027.88 |
| band_overlap_min (worst band) | 0.5325 (7) | 0.5372 (2) | 0.5273 (15) | 0.5372 (3) | 0.5402 (7) | 0.5447 (4) |
| fine_range_mhz_min | 91.768 | 92.157 | 50.113 | 50.378 | 141.605 | 141.858 |
| coarse_step_mhz_max | 70.814 | 70.803 | 56.785 | 56.796 | 85.943 | 86.030 |
| fine range of the drift band (MHz) | 88.591 | 89.016 | 48.232 | 48.518 | 136.468 | 136.442 |
| drift_freq_mhz | 1007.555 | 1007.160 | 1005.694 | 1005.373 | 1020.479 | 1020.005 |
| drift_pct_per_k | 0.01080 | 0.01084 | 0.01320 | 0.01326 | -0.01527 | -0.01598 |
| power_mw | 0.5397 | 0.5403 | 0.4563 | 0.4562 | 0.6488 | 0.6510 |
| fine_settle_ns | | 6.27 | | 12.06 | | 4.43 |
| coarse_settle_ns | | 5.68 | | 11.32 | | 3.05 |
| least overlap of the ten samples at tt (sample) | 0.4699 (8) | 0.4805 (8) | | | | |

At ss and -40 °C the fine step settles in 14.1 ns and the coarse step in 8.4 ns. The fine figure at ss lies above one reference cycle because the fine DAC still creeps for about 10 ns after the major carry.

The CPU times below are the `times` of each bench run on the shared machine, with at most two ngspice runs live. The windowed sweep took 15.4 CPU minutes for the whole bench at tt on the same machine that day, and about 1.5 minutes a nominal run.

| run | CPU |
|---|---|
| tt, 27 °C | 2.25 min |
| tt, -40 °C (top-band row) | 2.30 min |
| ten mismatch samples at tt | 7.6 min (about 8,000 time points each, against 14,400 before) |
| whole bench at tt with samples | 12.1 min |
| ss, 125 °C | 1.93 min |
| ss, -40 °C (top-band row) | 2.12 min |
| ff, -40 °C | 2.13 min |

Of a nominal run the band sweep takes about 16,200 time points, the coarse settling about 10,800 and the fine settling about 5,100.
