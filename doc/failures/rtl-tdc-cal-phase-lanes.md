# tdc_cal: slips that divide the period stall the code density

The first tdc_cal held the fine code at 124 to 131 (a 3-bit LFSR on the LSBs) while it counted in-range TDC words. When the offset divides the period exactly (10 cycles a wrap), the divided edge lands on the same ten phases in every wrap, and at a 20 ps step the range can hold one of those phases in every wrap or none of them. The unit bench then gave up to 56 % error at 20 ps, and an 8-code ramp of the fine code over the run was added, which brought the rms error at 20 ps to 7.9 %.

Those figures came from a bench plant that wrapped the divided edge around the reference period. A real divided clock wraps around its own period, and with that plant (and r counted over the divided edges, failure note "TDC step calibration read high in the loop model") the ramp no longer helped. We compared the fine-code dither on three sets of runs: the unit bench (4 offsets of 5 %, 7.3 %, 10 % and -12.1 % with 10 start phases each, two of them exact divisors), a wider sweep of the same plant (24 offsets from 5 % to 14 % of both signs, 6 start phases each), and the model's 48 cold starts at the three corners' parameters.

| fine code during the run | unit bench rms at 20 ps | sweep rms at 20 ps | model rms at tt, ss, ff |
|---|---|---|---|
| 8-code ramp and 4-bit LFSR, 1000 samples | 5.8 % | 7.8 % | |
| 8-code ramp and 4-bit LFSR, 1500 samples | | 5.7 % | |
| 32-code ramp and 4-bit LFSR | 7.0 % | 7.1 % | |
| 64-code ramp and 4-bit LFSR | 6.2 % | 7.2 % | |
| 6-bit LFSR alone | 4.1 % | 5.3 % | 3.9, 2.2, 6.4 % |
| 5-bit LFSR alone | 4.5 % | 4.8 % | 3.9, 2.2, 7.0 % |
| 4-bit LFSR alone | 5.3 % | 4.1 % | 2.5, 1.8, 5.1 % |
| 3-bit LFSR alone (kept) | 3.6 % | 3.6 % | 2.2, 1.7, 4.0 % |

Without a slow ramp the slip is nearly constant, so the sampled phases advance by a fixed step each cycle and fill the period more evenly than random samples would, and more dither only adds randomness. The small dither that was kept did not move the lanes of a slip near a simple fraction of the divided period far enough: the offsets of these benches were none of them within 0.001 of 1/5, 1/7 or 3/8, and a sweep across such slips later read r up to 213 % off (failure note "tdc_cal: slips near simple fractions of the divided period", where the LFSR was replaced). The kept version gives 1.9 % and 2.9 % rms at 30 and 40 ps in the unit bench and at most 6.0 % in a single run at 20 ps. A longer run helps less than it costs: 1500 samples took the model's ff figure only from 7.0 to 6.5 % (5-bit LFSR), for 5 µs more cold start. The unit bench figures come from the RTL in Icarus with a phase model of the TDC, the model figures from `whelk_model calibration` on the parameter files of one model bench run (schematic, seed 1).
