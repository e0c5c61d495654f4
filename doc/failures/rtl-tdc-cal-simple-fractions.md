# tdc_cal: slips near simple fractions of the divided period

The TDC calibration counted in-range words over about 1000 reference cycles while the band two away slipped through the divided period, with three LFSR bits on the fine code. When the slip per cycle lies near a fraction p/q with small q, the sampled phases sit on q lanes that move by less than one lane spacing over the run. The window of 32 steps is about a tenth of the period, less than the spacing of 1/7, so it holds one lane or none for the whole run. The three LFSR bits move the slip by about ±0.002 at random, which spreads each lane by a few thousandths of the period, and the LFSR's period of 127 cycles adds fractions of its own. A die a few kelvin warmer carries a point's slip across such a fraction (the issue's plant at tt: N = 8 near 1/7 and N = 6 near 1/5, 4 to 6 K above 27 °C).

Two new benches show it on the controller as it was:

- `tests/rtl/tb_tdc_lanes.sv` (Icarus, the logic bench) runs `tdc_cal` with the slip at 1/q + d, q = 3 to 10 above and 5 to 10 below, d within ±0.002 in steps of 0.0001, at TDC steps of 20, 28.3 and 40 ps: 1722 runs. 404 read r more than 6 % off and 44 ended with r = 0 (cal_fail), the worst 213 % off, rms 14.8 %.
- `whelk_model die_sweep` cold-starts every point with the die -10 to +10 K off the corner in 0.1 K steps. On the tt parameter file of the logic bench (a tt model bench run), 3 of 1206 starts never locked (N = 6, 2.8 to 3.3 K below the corner, r = 0), 119 read r more than 6 % off (worst N = 6 at +72 %, N = 8 at +40 %), and the slowest lock came at 41.6 µs.

## What was tried

Before the RTL, the counting was modelled in a short C program (not kept) and scanned over slips 0.04 to 0.42 in steps of about 0.00002, eight start phases each, at 20, 28.3 and 40 ps. The share of slips whose worst phase read more than 6 % off, at 28.3 ps:

| counting | share over 6 % |
|---|---|
| constant fine code, entry to entry (as built, without the LFSR) | 9.4 % |
| three LFSR bits (as built) | 18 % |
| fine code ramped over the run | 88 to 94 % |
| two fine codes in a golden-ratio pattern (phases spread by up to 0.16) | 28 % |
| three or five shorter runs at spread fine codes, median | 5 to 19 % |
| weighted window (codes 9 to 15 taper) alone | 5.9 % |
| stop at a return to the start's code, lanes found by a gcd and a 40-code jump | about 1 % |

A ramp or a pseudo-random pattern turns the even spread of a constant slip into a random one, whose count of about 100 hits has a spread near 10 %. Dither can only spread a lane by what the fine range moves the phase, about 0.15 of the period, which does not cover lanes of q below 7. So the slip itself has to move off the fraction, by an amount that depends on q.

## Fix

`tdc_cal` keeps a constant fine code and a constant slip, and:

- weights each word by 8 for k up to 8 and 16 - k above, so the window's edges are spread over eight codes and a lane near an edge counts in part;
- orders the codes across the sign flip, starts at a word with k up to 11 and stops at the first word after 600 whose code is within two of the start's, so the count covers a closed set of phases; a return a whole number of first returns in does not count;
- when the first word within three codes of the start's, q words in, comes back within four codes at 2q, moves the fine code by 870·N / (D·q) quarter codes through a first-order sigma-delta (D the chord's spread), which makes the q lanes sweep the period in about 120 words, and starts again (up to three times); a stretch of 64 cycles without a start word or 128 without a word in range moves it by 870·N / D quarter codes (up to five times);
- ends with the 1024-cycle edge window as before, at the last closed return after 200 words, and takes the mean fine code of that window for the band spacing.

The tolerances came from the model. With one code for a return, two for the first return and two at 2q, the noiseless sweep was as good, but the slip's wander under the DCO's noise and flicker hid lanes at ss and ff: in the die sweep at five seeds, up to 9.4 % at ff and 8.1 % at ss. A first version compared start and return on the same side of the sign flip only, and a start word next to the flip then never saw its lane again (31 % in Icarus with a white phase walk three times the ff DCO's). A further rule that moved the fine code after 320 words without a return left too few words at the end and read up to 20 % off. With the tolerances above and three moves for lanes, nudges of a quarter code can still step from one near fraction of q about 50 to the next (q = 59, 54, 49 near 1/5 at tt), and a few starts in ten thousand read more than 6 % off.

The same sweeps now give: in Icarus, no run more than 6 % off and none without r, worst 3.4 %, rms 0.75 %, at most 1127 cycles. In the model on the tt, ss and ff parameter files of one `model` bench run at each corner (seed 1), every start locked, the worst r error is 4.2, 6.3 and 5.0 % (rms 2.1, 2.2 and 1.8 %; the calibration with three LFSR bits read up to 100, 13.4 and 27.9 % off on the same files, with 3 starts at tt never locking), the mean sits about 2 % high where the measured TDC table's outer codes are wider than its mean step, and the slowest lock is 38.4, 37.8 and 38.8 µs. Over five seeds at ff and three at tt and ss, 2 of 8466 starts read more than 6 % off (9.5 % at tt, N = 6; 6.3 % at ss, N = 9). The unit bench's start phases at four offsets give 0.5, 0.4 and 0.3 % rms at 20, 30 and 40 ps (3.6, 1.9 and 2.9 % before).
