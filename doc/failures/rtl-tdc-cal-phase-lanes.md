# tdc_cal: slips that divide the period stall the code density

The first tdc_cal held the fine code at 124 to 131 (a 3-bit LFSR on the LSBs) while it counted in-range TDC words. When the slip per cycle divides the reference period (exactly 1 ns is 10 cycles a wrap), the divided edge lands on the same ten phases in every wrap. At a 20 ps step the 0.64 ns range then holds one of those phases in every wrap or none of them, and the LFSR moves them by only about a third of their spacing over the run. We reran the unit bench's spread (ten start phases at slips of 0.5, 0.73, 1.0 and -1.21 ns, the fine code moving the slip by 0.4% a code) on a copy of it whose plant slip is exactly rational at the design's mean fine code:

| fine code during the run | rms error at 20 ps | worst at 20 ps | rms at 30 ps | rms at 40 ps |
|---|---|---|---|---|
| 3-bit LFSR alone | 30.3% | 56.3% | 7.0% | 13.9% |
| 32-code ramp and 3-bit LFSR | 7.6% | 18.7% | 4.1% | 3.4% |
| one-code sigma-delta ramp and 4-bit LFSR | 17.7% | 50.0% | 3.1% | 8.1% |
| 8-code ramp and 4-bit LFSR (kept) | 6.2% | 19.1% | 2.3% | 3.3% |

A ramp moves the sampled phases across the period during the run, so no slip can stall them. We kept the 8-code ramp. In the committed unit bench, where the plant is centred 0.06 codes off the design's mean, it gives an rms error of 7.9% at 20 ps, 2.3% at 30 ps and 3.2% at 40 ps (worst 20.8%, 4.4% and 8.6%). That meets the plan's ±6% budget for the TDC step at 30 and 40 ps but not at 20 ps. A longer run would help, but 1000 more samples would take the cold start past 40 µs, so the run length is left for the model's Monte Carlo at the smallest measured step. These figures come from the RTL in Icarus with a phase model of the TDC, not from the loop model or transistors.
