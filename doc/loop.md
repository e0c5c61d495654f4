# Closed loop

The `loop` bench signs off lock by two runs at every corner, because one corner of the whole loop on transistors takes about 100 minutes of ngspice and the specification allows 30. The settling run closes the loop with the transistor TDC and bias around a behavioural oscillator-and-divider fitted at that corner, follows a 300 ps start error until it has settled, and then follows a reference phase modulation smaller than half a TDC step. The transistor run then puts every block on transistors, starts from the state that the settling run ended in, and runs for ten reference cycles. Each figure names the run that made it.

Both runs use one deck, `benches/loop_deck.sp`, and the product controller `whelk_ctrl`, which ngspice runs in Icarus through `d_cosim`. The d_cosim top `benches/loop_top.sv` only maps the vectors and drives the register port and the `standby` pin. A run can't afford the cold start of about 38 µs (model), so the controller comes up the way a system does after power-up with a saved table. Reset is released with `standby` high, which parks `whelk_ctrl` in restore. The top then writes the saved r, c and band spacing and the table entry of point 5 (coarse code, integrator, Kp and Ki), one write a reference cycle, and drops `standby`. The controller wakes from the entry exactly as from standby: it reads the entry, starts the DCO at its codes with the coarse-filter bypass strobe, loads the filter with the gear shift and releases the divider once the band has settled, 80 cycles after the restart. The restore sequence and its registers are described in the controller notes.

## What sits between the blocks

The reference is a piecewise-linear source with 100 ps edges behind 50 Ω and a kit `sg13g2_buf_1`. The buffered reference feeds the TDC and, through an `adc_bridge`, the controller. Every controller output reaches its analog pin through a `dac_bridge` and a kit `sg13g2_buf_1`, and the bridges have 10 ps delays in place of the XSPICE default of 1 ns. The bias is enabled from the always-on supply at time zero, so the operating point already holds it settled. In the transistor runs the DCO enable is held high from the operating point too, by a source behind a kit buffer, with one ring node started low. d_cosim outputs are low at the operating point, and a DCO enabled later creeps for more than 30 ns (see `doc/failures/dco-enable-settling.md`). For the same reason the DCO's coarse filter would start at code 0 and have to follow the codes that the controller applies during the restore, which takes microseconds without the bypass, while the controller's strobe after a start lasts 64 reference cycles, only 64 ns on the fast reference below. The transistor runs therefore hold the five coarse pins at the preset band for the operating point only (`.ic`), so the filter starts charged there, and the controller's outputs drive the pins from the first time step on. The coarse and fine filter nodes of the DCO hang on 1 MΩ, and at ff the whole deck found no operating point from gmin stepping. The bench therefore runs the bias and DCO alone at the preset band first and sets the DCO's filter nodes in the loop deck by `.nodeset` from that operating point (see `doc/failures/loop-operating-point-ff.md`). The stand-in does not read `byp`, so in the settling run that pin is held low through 50 Ω rather than driven by a kit buffer that would only load its wire. In the transistor runs `byp` is held low by a source behind a kit buffer, as `en` is held high. The controller raises it through its restore and for 64 cycles after the restart, to recharge filters that a real start finds at the rails, but here the DCO never stops, and its coarse diodes see the controller's reset band until the restore applies the entry. With the strobe passed to the DCO, that left `nslow` about 5 mV off its operating point when the strobe ended (a hand run of the tt pre-run deck with the filter nodes saved, schematic), and the DCO ran at 1034 MHz instead of 1015 MHz at the preset codes, far enough for the settling run to leave the band. No band changes in the ten cycles after the release. The clock output drives 200 fF, which stands for the tile's clock wiring outside the IP. The analog blocks have a supply source of their own, so its current is the analog power. The kit buffers and the reference path run from a second supply.

The restore and the settling wait after the start take 98 reference cycles from the reset release to the release of the divider. At 100 MHz that would be 980 ns of transistor simulation in every run before the loop closes, so the reference runs at 4 GHz with 30 ps ramps up to edge 96, and at 100 MHz with 100 ps ramps from edge 97, the release edge, on. The controller counts cycles, not time, so it goes through exactly the same sequence and its waits are the product's, while a run spends 24 ns before the release. The DCO has run from the operating point at the preset band, so the short wake costs it nothing. The TDC sees the fast edges with the divider held, and the controller ignores every word until the divided edge count has moved after the release. The release edge has the slow ramp because the natural phase of a pre-run is taken against it and then applied to the first compared edge. With the fast ramp there, the buffered crossing came about 50 ps earlier than on a slow edge, and the settling run started 250 ps instead of 300 ps late at tt.

The transistor run wires the five cells through `circuits/whelk_analog.sp`. The settling run wires the bias and TDC cells through `benches/settle_analog.sp`, which has the same ports and the same wire loads, with `benches/standin_oscdiv.sp` in place of the DCO and the divider.

## The stand-in oscillator-and-divider

One XSPICE controlled oscillator runs at the DCO frequency over N, so it gives the divided clock straight from the fine code and carries its phase across code changes. Its frequency is piecewise linear in the fine code through three points of the transistor DCO at the chosen coarse code (fine 0, the preset and 255), which the bench measures at the same corner with `benches/dco_codes.sh` and scales to the loop's own DCO (step 4 below). Its edge lags by the divider delay that the preset point measures from a DCO edge to the divided edge (330 ps at tt), and the divider's own output stages give it a real edge into the TDC. It stays idle until `run` rises and gives its first edge one divided period later, as the divider does. The stand-in reads only the fine pins and the enable (`byp` is a port but not read, and the bench holds it low), so the bench fails when the controller leaves the preset band during the settling run.

## The loop bench

`benches/loop.sh` runs these steps at the corner that it is given.

1. It finds the codes for 1.0 GHz and the fine gain there with `benches/dco_codes.sh`, and the band's frequencies at fine 0, the preset and 255.
2. The `tdc` deck, run with `full = 0`, gives this corner's TDC step, dither step and continuous table. The deck's runs that only feed the `tdc` bench's own rows are switched off.
3. It computes the saved calibration (r from the TDC step that step 2 measured, c from the fine gain that step 1 measured, the spacing from the band step over the fine gain) and the normalized gains Kp and Ki from `whelk_loop_design --gains`, the z-domain design that the `gain_norm` unit bench is checked against. The entry restored before the wake holds the preset codes and these gains, so every corner runs the gains that its own calibration would give.
4. A short transistor deck, the preset point, holds every pin of `whelk_analog` at the preset codes through kit buffers from the operating point and raises `run` at 2 ns. It gives the divider delay and the DCO frequency between the release and the first divided edge. The DCO in the loop drives the divider and clkbuf rather than the `dco` bench's load, so the stand-in's three points are scaled by its frequency over the bench's (1013.1 against 1001.6 MHz at tt).
5. A settling pre-run restores the entry on the stand-in and stops at the first divided edge, which gives its natural phase. The settling run then moves every reference edge after the release so that the first compared edges are 300 ps apart, the divided clock late. From the 64th compared edge on, every reference edge is moved by 0.35 TDC steps times sin(2πk/16), a 6.25 MHz tone. The run ends 128 cycles after the first compared edge. Its controller trace gives the final integrator, gains and lock flag, and its words read against its phase errors give the TDC as the loop sees it.
6. A transistor pre-run restores that final state with the output gate open and stops at the first divided edge. The transistor run restores the same state, places the reference from this pre-run's natural phase so that the first divided edge lands two measured TDC steps late, and runs ten reference cycles. The phase of the first divided edge moves with the restored code, because the DCO runs at that code from the wake to the release, so the preset point can't place it (see the failure note "Reference spur of the loop bench raised by a misplaced start").
7. The loop model repeats the settling run (below) and the bench prints the comparison last, then its CPU time.

| figure | run | meaning |
|---|---|---|
| `tdc_step_ps`, `r_preset`, `c_preset` | `tdc` deck, codes | measured TDC step and the r and c that the entry restores |
| `divider_delay_ps`, `loop_dco_freq_mhz` | preset point | DCO edge to divided edge, and DCO frequency before the first divided edge |
| `settle_locked` | settling | 1 when the lock flag is up at the end and each of the last 64 TDC words has k ≤ 2 |
| `settle_k_max_last64` | settling | largest k of the last 64 words |
| `start_error_ps`, `settling_ns`, `overshoot_pct` | settling | response to the start error, from the reference and divided edges before the modulation |
| `settle_wander_*` | settling | mean, rms about it and peak-to-peak phase error of the 32 cycles before the modulation |
| `settle_word_*` | settling | the TDC as the loop reads it: lowest and highest offset with k = 0, the nearest k ≥ 1 on either side of that window, the highest offset read with sign 0 and the lowest with sign 1 |
| `modulation_peak_ps` | settling | peak reference modulation, 0.35 of the corner's TDC step |
| `modulation_gain`, `modulation_phase_deg` | settling | divided clock over reference modulation at the tone |
| `model_settling_ns`, `model_overshoot_pct`, `model_modulation_*` | model | the same figures from `whelk_model settle` |
| `settling_error_pct`, `overshoot_error_pct`, `modulation_error_pct` | both | model against settling run (below) |
| `settling_band_ps`, `model_limit_cycle_pp_ps`, `model_limit_cycle_rms_ps` | model | the 10 % settling band, and the noiseless limit cycle of the last 64 cycles of an unmodulated model run beside it |
| `transistor_natural_phase_ps` | placement pre-run | first divided edge after the release edge, less one period, with the settled entry |
| `transistor_count_min`, `transistor_count_max` | transistor | DCO cycles in each divided period |
| `transistor_clk_out_edges` | transistor | rising edges on `clk_out` from the first compared edge |
| `transistor_correction_codes`, `transistor_correction_right` | transistor | first fine-code step after the first word that the filter uses, and 1 when it has the sign of that word's phase error |
| `locked` | both | 1 when `settle_locked` is 1 and the transistor run counts exactly N in every one of its ten periods, gives at least 10·N edges on `clk_out` and corrects with the right sign |
| `spur_dbc` | transistor | largest phase-modulation sideband at 100 MHz offsets of `clk_out` over the ten cycles |
| `analog_power_mw` | transistor | supply power of the analog blocks over the ten cycles |
| `cpu_minutes` | bench | user and system CPU time of the bench and every process it ran, printed on every exit |

The TDC words are read from the transistor TDC outputs at each falling reference edge, where the controller reads them. Settling and overshoot are left out when the response has not settled by the modulation, and `locked` is still given.

The filter first acts on the word of the third or fourth compared edge, because `whelk_ctrl` skips the words until its divided-edge count, which crosses to the reference through two flops, has moved after the release. The transistor run therefore reads its start error and correction at the first word that the filter uses, which its controller trace marks. Ten cycles are too few for the 64-cycle lock count, so the transistor run sets the gate-open bit of the control register, and `clk_out` runs from the release on.

## Model against the settling run

After the transistor run the bench runs the loop model (`whelk_model settle`) under the settling run's conditions: the stand-in's band through the same three fine points and its divider delay, the TDC's step, dither delay and continuous table from this corner's `tdc` deck, the same restored entry (with r from the measured step) through `whelk_ctrl`'s register port, the same start error and modulation, with no noise. The model's TDC looks each word up in the table, each side as the deck measured it, so the first code edges and the sign flip are the continuous-cycle ones rather than a first cycle's. The bench fails when the deck's folder holds no table or a garbled one. The settling and overshoot errors are the differences of the model's figures from the settling run's, in percent of the settling run's.

The settling time counts from the start error until the phase error stays within 10 % of the 300 ps step (30 ps) of its final value. A loop whose noiseless limit cycle fills that band settles late by chance, so the bench prints the model's limit cycle beside the band. It is taken from a second model run without the modulation, over its last 64 cycles.

The modulation is 0.35 of a TDC step at its peak, so it moves the phase error by less than half a step, and within the central codes the TDC gives the sign alone. The phase error of each compared edge plus the reference modulation of that edge is the divided clock's own phase deviation. Over the three whole periods after a one-period lead-in (cycles 80 to 127 from the first compared edge), a sine at the tone, an offset and a ramp are fitted to it and to the modulation, and the complex ratio of the two sines is the transfer H at 6.25 MHz. The same is done on the model's edges, and

modulation_error_pct = 100 · |H_model − H_run| / |H_run|

so a difference in gain and one in phase both count. For example, the tt settling run of `loop_tt_b` at 0.637 and -130.2° against the model with the `tdc` deck's first-cycle edges at 0.529 and -111.2° gives 34.6 %, mostly from the 19° of phase. The fit is `modulation_transfer` in the model's analysis code, which its unit test checks on a known transfer, a sign-swapped error, a doubled depth, a missing edge and an edge off the reference grid. The tone lies above the 2 MHz loop bandwidth, where the divided clock follows the reference by a quarter to a half and lags by 105 to 150°, so the figure is sensitive to both the gain and the delay around the loop.

## Results

The columns below are one `signoff sim` of the `loop` bench a corner (`loop_tt_c`, `loop_ss_d` and `loop_ff_d`), with r restored from the measured TDC step and the restore on the 4 GHz reference. The settling figures come from the schematic TDC and bias with the behavioural DCO and divider, the transistor figures from the schematic of every block. The `tdc` deck of this tree writes no continuous table, so the bench leaves the model's rows out. The modulation transfer of each settling run below was fitted by `whelk_model settle --compare` on the run's own phase record, and the model's side is in the failure note "Model against the settling run with the TDC read from tables".

| figure | tt | ss | ff |
|---|---|---|---|
| `tdc_step_ps`, `r_preset` | 28.14, 2950 | 38.85, 4073 | 20.30, 2128 |
| preset coarse, fine | 8, 100 | 16, 162 | 4, 122 |
| `kdco_hz_per_code` (MHz), `c_preset` | 0.513, 34425 | 0.283, 18982 | 0.742, 49810 |
| `kp_preset`, `ki_preset` | 16703, 3674 | 41824, 9201 | 8327, 1832 |
| `divider_delay_ps`, `loop_dco_freq_mhz` | 330.5, 1013.12 | 465.2, 1009.18 | 247.9, 1016.44 |
| `settle_locked`, `settle_k_max_last64` | 1, 2 | 1, 1 | 1, 2 |
| `start_error_ps` | 296.5 | 295.1 | 298.4 |
| `settling_ns`, `overshoot_pct` | 530, 108.7 | 440, 72.7 | 410, 125.1 |
| `settle_wander_rms_ps`, `settle_wander_p2p_ps`, `settle_wander_mean_ps` | 21.6, 77.0, -20.6 | 19.1, 72.2, -24.0 | 16.5, 48.7, -35.6 |
| `settle_word_k0_min_ps`, `settle_word_k0_max_ps` | -38.1, 38.6 | -57.1, 17.2 | -30.9, -13.5 |
| `settle_word_early_k1_max_ps`, `settle_word_late_k1_min_ps` | -21.5, 167.6 | -41.2, 115.7 | -22.4, -19.7 |
| `settle_word_sign0_max_ps`, `settle_word_sign1_min_ps` | 10.3, 18.0 | -1.2, 17.2 | -13.5, 135.9 |
| modulation gain and phase of the settling run | 0.711, -141.8° | 0.193, -148.0° | 0.421, -146.5° |
| `transistor_natural_phase_ps` | 814.1 | 1017.2 | 858.9 |
| transistor run start error (ps) | -28.3 | -16.6 | -69.3 |
| `transistor_count_min`, `transistor_count_max` | 10, 10 | 10, 10 | 10, 10 |
| `transistor_clk_out_edges` | 102 | 102 | 102 |
| `transistor_correction_codes` | -1 | -2 | -2 |
| `locked` | 1 | 1 | 1 |
| `spur_dbc` | -52.9 | -49.2 | -53.2 |
| `analog_power_mw` | 2.74 | 2.50 | 3.11 |
| `cpu_minutes` | 11.9 | 11.0 | 12.2 |

Every corner locks, and the transistor run counts 10 DCO cycles in every divided period with 102 edges on `clk_out` and a correction of the right sign. The overshoot includes the gear shift, which runs for the 60 filter updates after the release. The spur and the power are taken over the ten cycles of the transistor run while the loop still corrects its start error, so the spur is a bound on the locked one. The settling runs are noiseless, and their wander is the loop's own limit cycle, not random jitter.

The words of the settling runs show the TDC as the loop reads it. At tt k = 0 is read from -38 to +39 ps, while k ≥ 1 already appears from -22 ps on the early side, so the code of an offset depends on the cycle before (the memory of the design review's finding 18). The words put the sign flip between +10 and +18 ps, where the deck's first cycle gives +2.9 ps. The loop sits on the early side near the k = 0 to 1 edge, and its limit cycle of 49 to 77 ps peak to peak is wider than the 30 ps settling band. The settling time therefore moves with the tail of the limit cycle: the same corner gave 320 ns in an earlier run of the bench (`loop_tt_b`), whose restored pre-run read the DCO 0.11 MHz faster than the preset point does.

### Earlier runs on the low-noise DCO

The columns below restored r from the 30 ps design step at every corner and ran the restore on a 1 GHz reference. They are one `signoff sim` of the `loop` bench a corner on the split DCO with the 1 MΩ coarse filter and the fine mirror ratio of 0.8 (schematic of every block, `byp` from the controller, the DCO's filter nodes set from the operating point of the bias and DCO alone, the transistor run placed from a pre-run of its own entry). The runs took 27.3 minutes of one thread at tt, while a hand run shared the machine, 19.3 at ss and 25.1 at ff. The placement pre-run accounts for 3.3, 1.8 and 2.8 of these.

| figure | tt | ss | ff |
|---|---|---|---|
| preset coarse, fine | 8, 105 | 17, 95 | 4, 127 |
| `kdco_hz_per_code` (MHz) | 0.488 | 0.261 | 0.709 |
| `spacing_preset` | 111 | 79 | 128 |
| `loop_dco_freq_mhz` | 1015.9 | 1010.7 | 1028.7 |
| `settle_locked`, `settle_k_max_last64` | 1, 2 | 1, 1 | 1, 2 |
| `start_error_ps` | 299.9 | 296.5 | 292.9 |
| `settling_ns`, `overshoot_pct` | 470, 125.2 | 280, 75.1 | 430, 298.3 |
| `model_settling_ns`, `model_overshoot_pct` | 380, 129.6 | 390, 104.9 | 380, 409.3 |
| `settling_error_pct`, `overshoot_error_pct` | 19.2, 3.5 | 39.2, 39.8 | 11.6, 37.2 |
| `settle_wander_rms_ps`, `settle_wander_p2p_ps`, `settle_wander_mean_ps` | 23.4, 80.7, -31.1 | 13.3, 47.6, -31.3 | 20.2, 77.7, -34.8 |
| `modulation_gain`, `modulation_phase_deg` | 0.710, -138.9 | 0.416, -133.0 | 1.092, -119.7 |
| `model_modulation_gain`, `model_modulation_phase_deg` | 0.304, -119.5 | 0.222, -121.7 | 0.582, -104.9 |
| `modulation_error_pct` | 61.2 | 48.9 | 50.4 |
| `settle_fine_final` | 79.9 | 67.6 | 94.2 |
| `transistor_natural_phase_ps` | 725.7 | 876.0 | 689.8 |
| transistor run start error (ps) | -36.1 | -23.8 | -120.8 |
| `transistor_count_min`, `transistor_count_max` | 10, 10 | 10, 10 | 10, 10 |
| `transistor_clk_out_edges` | 102 | 102 | 102 |
| `transistor_correction_codes` | -1 | -3 | -9 |
| `locked` | 1 | 1 | 1 |
| `spur_dbc` | -55.8 | -49.8 | -44.1 |
| `analog_power_mw` | 2.60 | 2.31 | 2.98 |

Every corner locks, and the transistor run counts 10 DCO cycles in every divided period with 102 edges on `clk_out` and a correction of the right sign. The overshoot includes the gear shift, as above, and the settling run's wander is the loop's own limit cycle in a noiseless run, not random jitter. The spur meets its row at every corner, and the model comparisons miss the overshoot at ss and ff, the settling at ss and the modulation transfer everywhere. The bench prints no `standby_uw`.

The transistor run's start error is the phase error of the first word that the filter uses, two or three cycles after the first compared edge, which was placed 60 ps late. It has drifted from there because the settled code is not exactly at 1.0 GHz on transistors. The stand-in draws the band as two lines through fine 0, the preset and 255, and the band is bowed, so at the settled code the transistor DCO runs 3.2 MHz above 1.0 GHz at tt, 2.8 MHz at ss and 6.2 MHz at ff. At tt the `dco` bench's own point deck gives 1001.5 MHz at fine 80, where the stand-in's lines give 998.8 MHz before scaling. The phase error therefore falls by 28 to 60 ps a cycle until the filter acts, and the ten cycles still hold the loop's response to it (at ff the error reaches -191 ps).

#### Reference spur

The spur is taken over the ten cycles of the transistor run, so it includes this start transient and is a bound on the locked spur. The output's own sideband at a held code is far lower. In a hand run of the tt transistor deck with the fine code held at 80 for four reference periods, while the divider, TDC and `clk_out` ran, `clk_out` carried 0.01 ps at 100 MHz (-87 dBc) and 0.23 ps at 200 MHz (-63 dBc), and the DCO frequency stayed within 1003.21 to 1003.28 MHz in 10 ns windows. The coarse filter nodes moved by less than 0.4 mV over the same time. The same deck run for 30 cycles from the corrected placement gave -53.7, -52.7 and -51.6 dBc over its first, second and third ten cycles (each worst at 200 MHz).

Before the placement pre-run was added, the bench placed the transistor run from the preset pre-run. The DCO runs at the restored code from the wake to the release, so the phase of the first divided edge moved with the 25 to 33 codes between the preset and the settled code. At tt the first edge landed 572 ps late instead of 60 ps, the first correction was +40 codes, and the spur was -32.7 dBc (-39.8 at ss and -38.6 at ff). At tt the output edges wandered ±160 ps about their line while the loop pulled that error in, and this wander was the sideband. The failure note "Reference spur of the loop bench raised by a misplaced start" has the figures.

## The whole transistor loop

`make loop-full CORNER=tt|ss|ff` runs every block on transistors from the preset entry and a 300 ps start error for 200 reference cycles, with the same restore and wake as the settling run, outside CI. A short `signoff sim` of the `loop` bench in setup mode records the corner's header and netlist first, because the run is longer than the bench's time-out. It prints lock, the largest k of the last 64 words, settling, overshoot, the wander of the last 64 cycles, and the spur and analog power over the last 64 cycles.

The three corners were last run with the controller wrapper of the first loop, before the TDC edge trim, the reference dither, the gated clkbuf, the sigma-delta and `whelk_ctrl` were added. All three locked.

| figure | tt | ss | ff |
|---|---|---|---|
| lock, largest k of the last 64 words | 1, 0 | 1, 0 | 1, 0 |
| start error | 300.7 ps | 299.9 ps | 302.1 ps |
| settling, overshoot | 1160 ns, 29.6 % | 1400 ns, 26.0 % | 200 ns, 45.1 % |
| wander of the last 64 cycles: rms, peak to peak, mean | 5.4, 19.6, 4.9 ps | 11.2, 39.0, -1.0 ps | 4.3, 14.8, 2.9 ps |
| spur, analog power | -55.6 dBc, 1.69 mW | -77.4 dBc, 1.46 mW | -55.7 dBc, 1.97 mW |
| run time of the main run | 136 min | 126 min | 146 min |

## Run time

The bench prints `cpu_minutes`, the user and system time of the bench and every process it ran. In the CI run of commit a30b82d it took 14.4, 13.5 and 15.3 CPU minutes at tt, ss and ff, with eight cores busy. In earlier single runs on a machine at load 4 to 5 it took 11.0 to 12.2, and at tt the settling run took 298 s, the transistor run 195 s, the `tdc` deck 86 s (it now runs with `full = 0`, about 70 s), the placement pre-run 58 s, the settling pre-run 27 s and the preset point 21 s. The restore on the 4 GHz reference and the preset point in place of a restored pre-run brought the bench down from 22 to 29 minutes of one thread a corner in the CI run of the low-noise DCO. The failure note "Transistor loop runs slowly" has the steps and the cuts that are left. The whole transistor loop takes two hours or more a corner and is not part of CI.

### CPU time of a sign-off run

Every command bench prints `cpu_minutes`, the user and system time of the bench and of every process it waited for. A deck bench is one ngspice thread, so its time is read from its run folder as the span from the writing of the deck to the last line of its log. `make bench-time` prints both for every run of the last `signoff run` (`benches/bench_time.sh`), and the table below should be refreshed from it after each CI run.

The table is `make bench-time` on the CI run of commit a30b82d (`.ci/run` on a clean clone, 8 cores, every bench side by side), in CPU minutes.

| bench | tt | ss | ff | other runs |
|---|---|---|---|---|
| `dco` | 1.67 | 1.47 | 1.73 | 0.04 for the run at ss and -40 °C; 0.54 to 0.64 for each of the ten mismatch samples at tt, 5.83 in all |
| `model` | 13.71 | 12.99 | 14.65 | |
| `loop` | 14.4 | 13.5 | 15.3 | |
| `tdc` (deck) | 2.55 | 2.33 | 2.70 | |
| `divider` (deck) | 1.43 | 1.42 | 1.48 | |
| `clkbuf` (deck) | 1.23 | 1.23 | 1.23 | |
| `logic` | 0.34 | | | |

The sign-off benches add up to 111.2 CPU minutes. The whole of `.ci/run`, with the build, `make test` and the three fault runs, took 125.4 CPU minutes (7488 s user and 37 s system, measured around it with `/usr/bin/time`) and 22 minutes of wall time, of which 1006 s for the sign-off benches and 288 s for the faults. That is 5.4 minutes over the 120 we aim at before the layout and the flow, and it was measured on 8 busy cores, not on two. The last CI run before the cuts measured about 181 CPU minutes: loop 75, dco 30, model 21 and the TDC fault's model reruns about 23. The TDC fault now runs the `tdc` bench.

The `model` bench at tt split as follows in a single `signoff sim` before the CI run (wall minutes of its steps):

| step | minutes |
|---|---|
| DCO metamodel, 6 pilots and 66 samples | 1.1 |
| coarse step with the 160 ns strobe, 480 cycles | 2.7 |
| coarse step with `byp` low, 160 cycles | 0.95 |
| start from `en` with the 640 ns strobe, 640 cycles | 2.8 |
| noise bench (`noise_cpu_s` 252) | 4.2 |
| `tdc` deck | 1.4 |
| `divider` deck, first run only | 0.35 |
| loop model runs | 0.6 |

In the last CI run the `dco` bench took 6.2 to 7.9 CPU minutes a corner and 6.8 for its run at ss and -40 °C, and the `model` bench 16 to 18 wall minutes a corner. Four changes brought them to the figures above:
- The coarse step and the start from `en` are simulated once a corner. The `model` bench needs their records for the model, so it runs them with the `dco` bench's own functions and prints `coarse_settle_ns` and `enable_settle_ns` for the two rows, and the `dco` bench no longer runs them. The `model` bench picks the band change and the start code by the `dco` bench's rules from its metamodel's band table.
- The run at ss and -40 °C feeds only the cold top-band row. The `dco` bench tells it from the corner's own run by comparing `SIGNOFF_TEMP` and `SIGNOFF_VDD` with the corner in `signoff/whelk.limits.toml` (or a crossings file), and then measures coarse 31 at fine 255 alone.
- The coarse step with `byp` low only gives the slow constant of the coarse path, tens of microseconds, so its record was cut from 480 to 160 cycles. The fit then sees a third of the decay it saw before and reads the constant about 2 % longer (19.91 against 19.47 µs at tt). The 160-cycle record still holds 160 spans, against the 8 that the fit needs, and from 60 ns on the fitted constant moves by less than 1 %. The model's band steps use this constant, so its figures move as they do for another seed. At tt, seeds 1 to 5 of the same parameters give a least bandwidth of 1.49 to 1.69 MHz, a peaking of 0.92 to 1.00 dB and a jitter of 5.48 to 5.61 ps, and every model figure of the three corners stayed within such a spread.
- The `model` bench runs the `tdc` deck with `full = 0`, which skips the runs that only the `tdc` bench's own rows use.

We looked for repeated runs in the noise bench and found none that could go without changing the method. Its 18 ngspice runs at tt are the band check (two short runs, 4 s), the reference and five kicked runs of 53 cycles (26 s each), the operating point (3 s), the noise and transfer runs (38 s), five constant-current runs and the gain run of 16 cycles (8 s each), and the two edge decks (1 s). Every kicked run gives the ISF of one held node, and every constant-current run is the bench's own check of an ISF's dc value. Kicks into two nodes can't share a cycle, so one transient with the kicks of every held node one after another would only save the lead cycles of four runs, about 20 s a corner.
