# Closed loop

The `loop` bench signs off lock by two runs at every corner, because one corner of the whole loop on transistors takes about 100 minutes of ngspice and the specification allows 30. The settling run closes the loop with the transistor TDC and bias around a behavioural oscillator-and-divider fitted at that corner, and follows a 300 ps start error until lock is flagged. The transistor run then puts every block on transistors, starts from the state that the settling run ended in, and runs for ten reference cycles. Each figure names the run that made it.

Both runs use one deck, `benches/loop_deck.sp`. The controller is the product RTL (`pi_filter`, `gain_norm`, `lock_detect`, `dither`) inside a small wrapper, `benches/loop_ctrl.sv`, that ngspice runs in Icarus through `d_cosim`. The wrapper only sequences the bench: it presets the codes, the integrator and the gains, starts the DCO, and releases the divider one reference cycle later. Like `whelk_ctrl` out of reset, it runs the reference dither into the TDC's `dth0..dth2` and the fine-code sigma-delta, and it holds the clock gate open while lock is flagged. The product top `whelk_ctrl` does not run in the loop deck yet, because its cold start would spend about 3000 reference cycles in calibration before the loop closes.

## What sits between the blocks

The reference is a 100 MHz pulse with 100 ps edges behind 50 Ω and a kit `sg13g2_buf_1`. The buffered reference feeds the TDC and, through an `adc_bridge`, the controller. Every controller output reaches its analog pin through a `dac_bridge` and a kit `sg13g2_buf_1`, and the bridges have 10 ps delays in place of the XSPICE default of 1 ns. The bias is enabled from the always-on supply at time zero, so the operating point already holds it settled. In the transistor runs the DCO enable is held high from the operating point too, by a source behind a kit buffer, with one ring node started low. d_cosim outputs are low at the operating point, and a DCO enabled later creeps for more than 30 ns (see `doc/failures/dco-enable-settling.md`). The clock output drives 200 fF, which stands for the tile's clock wiring outside the IP. The analog blocks have a supply source of their own, so its current is the analog power. The kit buffers and the reference path run from a second supply.

The transistor run wires the five cells through `circuits/whelk_analog.sp`. The settling run wires the bias and TDC cells through `benches/settle_analog.sp`, which has the same ports and the same wire loads, with `benches/standin_oscdiv.sp` in place of the DCO and the divider.

## The stand-in oscillator-and-divider

One XSPICE controlled oscillator runs at the DCO frequency over N, so it gives the divided clock straight from the fine code and carries its phase across code changes. Its frequency is piecewise linear in the fine code through three points of the transistor DCO at the chosen coarse code (fine 0, the preset and 255), which the bench measures at the same corner with `benches/dco_codes.sh` and scales to the loop's own DCO (step 3 below). Its edge lags by the divider delay that the transistor pre-run measures from a DCO edge to the divided edge (323 ps at tt), and a kit buffer gives it a real edge into the TDC. It stays idle until `run` rises and gives its first edge one divided period later, as the divider does. The coarse code does not move in these runs, so the stand-in reads only the fine pins.

## The loop bench

`benches/loop.sh` runs these steps at the corner that it is given.

1. It finds the codes for 1.0 GHz and the fine gain there with `benches/dco_codes.sh`, and the band's frequencies at fine 0, the preset and 255.
2. It computes the calibration presets (r from the design TDC step of 30 ps, c from the measured fine gain) and the normalized gains Kp and Ki from `whelk_loop_design --gains`, the z-domain design that the `gain_norm` unit bench is checked against. With preset gains neither run spends reference cycles normalizing.
3. A transistor pre-run with the filter frozen stops at the first divided edge. It gives the natural phase of that edge, the divider delay and the DCO frequency between the release and that edge. The DCO in the loop drives the divider and clkbuf rather than the `dco` bench's load, so the stand-in's three points are scaled by its frequency over the bench's (1000.3 against 1001.0 MHz at tt).
4. A settling pre-run does the same on the stand-in. The settling run then moves every reference edge after the release so that the first compared edges are 300 ps apart, the divided clock late, and runs 160 reference cycles with the gear shift after the release. Its controller trace gives the final integrator, gains and lock flag.
5. The transistor run loads that state (no gear shift), places the reference so that the first divided edge lands two design steps (60 ps) late, and runs ten reference cycles.

| figure | run | meaning |
|---|---|---|
| `settle_locked` | settling | 1 when the lock flag is up at the end and each of the last 64 TDC words has k ≤ 2 |
| `settle_k_max_last64` | settling | largest k of the last 64 words |
| `start_error_ps`, `settling_ns`, `overshoot_pct` | settling | response to the start error, from the reference and divided edges |
| `transistor_count_min`, `transistor_count_max` | transistor | DCO cycles in each divided period |
| `transistor_clk_out_edges` | transistor | rising edges on `clk_out` from the first compared edge |
| `transistor_correction_codes`, `transistor_correction_right` | transistor | first fine-code step after the first compared edge, and 1 when it has the sign of the start error |
| `locked` | both | 1 when `settle_locked` is 1 and the transistor run counts exactly N in every one of its ten periods, gives at least 10·N edges on `clk_out` and corrects with the right sign |
| `spur_dbc` | transistor | largest phase-modulation sideband at 100 MHz offsets of `clk_out` over the ten cycles |
| `analog_power_mw` | transistor | supply power of the analog blocks over the ten cycles |

The TDC words are read from the transistor TDC outputs at each falling reference edge, where the controller reads them. Settling and overshoot are left out when the response has not settled by the end of the run, and `locked` is still given.

The transistor run holds the lock flag at the value that the settling run ended with, since ten cycles are too few for the 64-cycle count. The flag also opens the gate of clkbuf, so `clk_out` runs a few DCO cycles after the start, long before the first compared edge.

After the settling run the bench runs the loop model (`whelk_model settle`) under the same conditions: the stand-in's band and divider delay, the TDC's code edges, step and dither delay from this corner's `tdc` deck, the same presets and a 300 ps start error, with no noise. It prints the model's settling time and overshoot and their differences from the settling run, in percent of the transistor figures (`settling_error_pct`, `overshoot_error_pct`). The settling run also prints the mean, the rms about it and the peak-to-peak phase error of its last 64 cycles (`settle_wander_*`).

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| `settle_locked`, `settle_k_max_last64` | 1, 0 | 1, 0 | 1, 0 |
| `start_error_ps` | 303.2 | 307.6 | 298.3 |
| `settling_ns` | 140 | 540 | 240 |
| `overshoot_pct` | 23.1 | 30.2 | 44.7 |
| `settle_wander_rms_ps`, `settle_wander_p2p_ps`, `settle_wander_mean_ps` | 6.3, 31.6, -30.9 | 10.5, 38.5, -21.7 | 4.0, 13.9, -11.8 |
| `model_settling_ns`, `model_overshoot_pct` | 150, 29.0 | 320, 20.3 | 170, 47.5 |
| `settling_error_pct`, `overshoot_error_pct` | 7.1, 25.6 | 40.7, 32.7 | 29.2, 6.3 |
| transistor run start error (ps) | 74.9 | 57.0 | 87.5 |
| `transistor_count_min`, `transistor_count_max` | 10, 10 | 10, 10 | 10, 10 |
| `transistor_clk_out_edges` | 102 | 102 | 102 |
| `transistor_correction_codes` | +2 | +3 | +3 |
| `locked` | 1 | 1 | 1 |
| `spur_dbc` | -54.8 | -46.3 | -58.1 |
| `analog_power_mw` | 1.78 | 1.55 | 2.07 |

The three columns are one `signoff sim` of the `loop` bench at all three corners, on the resized DCO, the trimmed TDC with its reference dither, the gated clkbuf and the sigma-delta. The settling figures come from the schematic TDC and bias with the behavioural DCO and divider, the model figures from the loop model, and the transistor figures from the schematic of every block. The overshoot includes the gear shift, which runs for the first 60 cycles after the release. The spur and the power are taken over the ten cycles of the transistor run, while the loop is still correcting its start error, so the spur is a bound on the locked one rather than the locked figure itself.

The settling runs still wander by more than 3 ps rms at tt and ss, with the sigma-delta on, and settle with a mean offset of -12 to -31 ps. In the phase record the error falls past the final value and stays near -40 ps for about 30 cycles before it creeps back, which the model, with the TDC edges from the `tdc` bench, does not show. The TDC's central code seen from the loop is likely offset from the bench's, since the central codes move with the input edges (here the stand-in's buffered edge on `div`). That difference is what puts the settling error over 20 % at ss and ff, and it has not been traced further.

The transistor run starts 57 to 87 ps late where 60 ps was asked. The pre-run that places the reference runs at the preset fine code, while the transistor run starts at the settled code, so its first divided edge comes later by the codes in between.

## The whole transistor loop

`make loop-full CORNER=tt|ss|ff` runs every block on transistors from the preset codes and a 300 ps start error for 200 reference cycles, with the settling run's controller and the gear shift, outside CI. A short `signoff sim` of the `loop` bench in setup mode records the corner's header and netlist first, because the run is longer than the bench's time-out. It prints lock, the largest k of the last 64 words, settling, overshoot, the wander of the last 64 cycles, and the spur and analog power over the last 64 cycles.

The three corners were run side by side on the cells and controller wrapper of the first loop, before the TDC edge trim, the reference dither, the gated clkbuf and the sigma-delta were added, on a machine shared with other simulations. All three locked.

| figure | tt | ss | ff |
|---|---|---|---|
| lock, largest k of the last 64 words | 1, 0 | 1, 0 | 1, 0 |
| start error | 300.7 ps | 299.9 ps | 302.1 ps |
| settling, overshoot | 1160 ns, 29.6 % | 1400 ns, 26.0 % | 200 ns, 45.1 % |
| wander of the last 64 cycles: rms, peak to peak, mean | 5.4, 19.6, 4.9 ps | 11.2, 39.0, -1.0 ps | 4.3, 14.8, 2.9 ps |
| spur, analog power | -55.6 dBc, 1.69 mW | -77.4 dBc, 1.46 mW | -55.7 dBc, 1.97 mW |
| run time of the main run | 136 min | 126 min | 146 min |

At tt and ss the settling times are long because the 10 % band (30 ps) is not much wider than the wander, which the design review traced to the width of the central code. At ff, where that code is about one step wide, the wander is smallest and the loop settles in 200 ns. The runs with the trimmed and dithered TDC are still to be made.

## Run time

At tt the bench took 20 minutes on one core: 40 seconds for the codes (four runs at once), 2 minutes for the transistor pre-run, 20 seconds for the settling pre-run, 10 minutes for the settling run and 7.4 minutes for the transistor run. The settling run spends about 120 time points on every reference cycle, most of them in the TDC chain around each edge, at about 40 ms a point. With the `tdc` deck for the model comparison (about 5 minutes) the three corners side by side took 28 to 31 minutes on a machine that was running other simulations as well. The whole transistor loop takes two hours or more a corner and is not part of CI.
