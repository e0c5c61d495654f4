# Band tracking in lock loses lock behind the coarse filter

With the coarse filter of the low-noise DCO, a band step of `band_track` in lock throws the DCO off by several percent for a few reference cycles. In the logic bench, the die ramp from -40 to 125 °C at 1.0 GHz with a 20 ns bypass constant (10 µs without the strobe) left lock low in 1541 cycles, with a worst cycle 4.40 % off (case `slow_filter_temperature_ramp`, model). The same ramp with a band that applies at once stays locked and within 0.18 %.

## Cause

A tracking step moves the coarse code by one band and shifts the integrator by the band spacing (about 125 fine codes, 35 MHz) in the same cycle. The fine path follows at once, but the coarse current reaches the ring through the bypass with its own time constant, so for that long the DCO sits most of a band below (or above) its target. The loop sees a phase error of about the spacing times the time constant (0.7 of a DCO period for 35 MHz and 20 ns) and can't take it out within a cycle. The same tt file with only the bypass constant changed gave these ramps in the model:

| bypass constant | worst cycle | lock |
|---|---|---|
| 2 ns | 0.68 % | held |
| 5 ns | 1.54 % | held |
| 10 ns | 2.17 % | held |
| 20 ns | 4.40 % | lost in 1541 cycles |

The first-cut DCO at tt (schematic) settles with about 41 ns through the bypass, in a hand run of the model bench's coarse step (band 13 to 14 at fine 128), which is worse than the 20 ns case.

The final split DCO is slower still. The `model` bench fits these constants to the `dco` bench's band step with the 160 ns strobe (one `signoff sim` of the bench a corner, schematic). The times from the step are read from the same strobed records, as fractions of the change reached at the end of the strobe:

| corner | `coarse_tau_fast_ns` | `coarse_tau_slow_ns` | 10 % | 90 % | 99 % |
|---|---|---|---|---|---|
| tt | 91.8 | 12700 | 18 ns | 117 ns | 153 ns |
| ss | 167.3 | 20400 | 24 ns | 130 ns | 155 ns |
| ff | 67.1 | 13700 | 17 ns | 104 ns | 149 ns |

The approach inside the strobe is S-shaped rather than first order, so the single exponential of the fit puts its final value 13 to 15 MHz beyond the frequency that the record holds after the strobe, and its constant overstates the lag. A first-order response with the same 10 to 90 % time would have about 45 ns. Either way the real cell lags well beyond the 20 ns of the logic bench case, so that case is optimistic, not pessimistic.

## Fix

A tracking step in lock no longer uses the strobe. The new coarse current reaches the ring through the filter's slow constant (12.7 to 20.4 µs), so the band moves as a first-order ramp, and `track_shift` moves the integrator by the band spacing along a first-order path of 16.4 µs instead of in one cycle. The loop takes up the difference between the two, at most 10 % of a band and 0.6 MHz/µs. The next tracking decision waits until less than 4 codes of the shift are still due (56 µs for a spacing of 125), and if lock ends while the band still drifts, the strobe settles it on the next edge. Acquisition keeps the strobed step with the whole shift at once. The controller notes describe the rule.

In the logic bench the same ramp now holds lock with the same constants (worst cycle 0.16 % off, phase error at most 105 ps). With the slow constants fitted at tt, ss and ff it holds lock at the tt drift (one band step) and at the plan's budget drift of 0.1 %/K (five steps), with the worst cycle 0.16 to 0.18 % off and the phase error at 9 ps rms and at most 45 to 57 ps with the model's noise on (cases `filter_tt_temperature_ramp` to `filter_ff_budget_drift`, one `signoff sim` of the logic bench).
