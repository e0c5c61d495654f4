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

Open. The controller now waits for the strobe and the settling before the next step, which keeps the steps apart but does not shorten the hit of each one. Either the bypass must settle in about 2 ns, or the integrator shift must follow the band as it settles, for example spread over the strobe with a time constant that the calibration measures.
