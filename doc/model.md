# Loop model

`whelk_model` is an event-driven C++17 model of the whole loop. It steps the reference, DCO, divider and TDC edges in time order and runs the controller's own SystemVerilog, Verilated, at every edge that the controller sees. The blocks are simple models whose numbers come from the block benches of one corner, read from a parameter file, so one build serves every corner. A run of the full set takes under a minute of CPU at one corner.

## How it works

The reference has a rising edge every 10 ns, plus an optional sinusoidal phase modulation that starts at zero phase on a given edge and an optional phase step from a given edge on. Its falling edge follows half a period later.

The DCO is tracked as a phase in cycles. Between events the phase grows at the frequency of the live codes, so a code change half way through a period bends that period rather than restarting it. The codes only change when the controller is evaluated, which in practice means at reference edges. At every DCO edge a new fractional frequency error is drawn for the coming period (white part plus flicker part, see below).

The divider starts counting on the first DCO edge after `div_run` rises and gives an edge every N DCO edges after that, delayed by the measured divider delay. It takes a new ratio at its terminal count, and a falling `div_run` clears it. The divided output stays high for `divider_high_cycles` DCO periods.

The TDC pairs a reference edge with a divided edge when their high phases overlap, as the OR and AND of the real cell do. Its reference input lags the controller's by the dither delay and its own input noise. The word (sign and thermometer count k) is computed from t_div - t_ref in one of two forms. The measured form, which the `model` and `loop` benches use, looks the word up in the `tdc` deck's continuous table (offset, k and sign, measured in back-to-back 100 MHz cycles over ±350 ps), taking the nearest point. Each side keeps its own code edges and the sign flips where the table flips. Past the ends of the table k keeps rising by one every `tdc_step_ps` from the outermost code edge of that side, at the first whole number of steps outside the table. The ideal form, which the provisional file and the logic bench's cases use, sets the sign when the difference exceeds `tdc_sign_offset_ps`, holds k at 0 below the first code edge of that side and raises it by one every `tdc_step_ps`. Both saturate at 16, and a file that gives both forms, or neither, stops the run. The word holds until the next pairing, so a cycle with no divided edge leaves the old word in place, as the TSPC flops do.

The controller is evaluated on every rising and falling reference edge and on both edges of the divided clock, with the TDC word as it stands at that moment. Its outputs drive the DCO codes and enable, the divider's run and ratio, and the TDC dither.

For each rising reference edge the engine keeps the edge time, the DCO phase, the word captured half a period later, the codes and the flags. The output clock's time error at edge n is t_n - φ_n/(N·fref), which is what the bandwidth and jitter runs analyse.

### The controller

Every run drives `whelk_ctrl`, Verilated from `rtl/whelk_ctrl.sv` and the modules it instantiates.

The settling comparison runs `whelk_ctrl` the way the loop bench's settling run does. Reset is released with `standby` high, the model writes the saved r, c, spacing and table entry over the register port, and `standby` falls, so the controller wakes from the stored entry. With `--entry` the model restores exactly the entry that the bench wrote, and with `--compare` it reads the settling run's phase record and prints the comparison figures.

`whelk_ctrl` runs unmodified. The model writes its CONTROL register over the register port to choose the point, the dither, the sigma-delta, the design gains and the table fill, and drives `standby` directly.

The engine holds `rst_n` low for the first three reference cycles and releases it on the third falling edge (35 ns), and it refuses a shorter reset. A Verilated model starts with `rst_n` already low, so the controller's flops never see a falling edge of `rst_n` and each one resets only on a clock edge of its own while reset is held. The dither's LFSR takes the falling edge of the gated clock, which first comes at 25 ns. With two cycles, `rst_n` rose at that same edge, the LFSR never loaded its seed and the dither stayed 0 in every run (failure note "Loop model ran with its dither dead"). The engine keeps the dither code that delayed each reference edge, and a run with the dither on fails when the code stays 0 over its record. The records checked are the settling run from the divider release, each cold start up to its lock flag, the 300 cycles after each relock, the whole bandwidth run of both twins from the lock flag on, and the jitter record.

`test_sim_dither` checks the model's dither against the RTL in Icarus. It restores `whelk_ctrl` as the settling run does (reset held in standby, the saved entry written, the wake) and writes down the controller's inputs at every evaluation. `tests/rtl/tb_dither_replay.sv` applies the same inputs to `whelk_ctrl` in Icarus, each one 1 fs ahead of its clock edge, and writes the dither code at every rising reference edge. The test compares the two at every edge from the reset up to the 20th edge after the divider release, the first 20 with the dither running, and requires the Icarus codes to be 0 up to the release and the LFSR sequence from its seed after it. At tt the release comes at edge 36 and the 20 codes are 0, 0, 0, 0, 3, 0, 0, 0, 0, 5, 0, 0, 0, 1, 7, 0, 0, 0, 2, 1. With two reset cycles the model reads 0 at all six non-zero edges and the test fails.

It is built by CMake with Verilator 5 (5.046 on this machine). `model/CMakeLists.txt` finds the `verilator` on the path, asks it for its `VERILATOR_ROOT`, and loads `verilator-config.cmake` from there, so the generated code and the runtime always come from the same install. `verilate()` then generates `Vwhelk_ctrl` into the build tree, with no host-specific compiler flags. When `rtl/whelk_ctrl.sv` is missing the build still succeeds and the `whelk_ctrl` runs fail with a message. Every model shares one `VerilatedContext` that is never destroyed, because Verilator unregisters a model's scopes through the thread's current context and hangs when that context has gone.

### DCO seam

The engine sees the DCO only through `Dco::frequency_hz(coarse, fine, vdd, temp_c)`, plus the settling of its coarse path (below). `TableDco` holds points of every band at a set of fine codes (`dco_fine_points`) and joins them with a monotone cubic (`dco_fine_cubic 1`, Fritsch-Carlson slopes), so the fine gain is continuous along the band's bow, or with straight lines (`dco_fine_cubic 0`). First-order temperature and supply terms act around the table's own conditions, with a drift for every band where the file gives one (`dco_tempco_per_k_00` onward) and the global `dco_tempco_per_k` otherwise. The older form of the file, with points at fine 0 and 255 and an optional knee, still works and is what the provisional tt file uses.

The `model` bench writes the table from the schematic (see "DCO table" below) and runs the model on it. We moved off the fitted metamodel because the lock and the gain calibration depend on the local fine gain, which bows about threefold over the fine range, and the fit misses the band frequencies by several percent and can get the sign of the drift wrong at a corner (tool notes). `MetamodelDco<Model>` still wraps any class with `frequency_mhz(coarse, fine, vdd, temp_c)`, such as `whelk::meta::Metamodel`, and `whelk_model --metamodel FIT` runs on a fit file when the tree holds the metamodel library (`whelk_meta`). The band lines of the parameter file are then not read, and without the library that option fails. As a second measurement of the same quantity, the `loop` bench's own transistor points of the CI run of commit 9129499 (its `dco_codes` runs, each code from its own operating point) fall within 0.01 % of the `model` bench's table of the same run at band 8, fine 0, 100 and 255 at tt (948.72, 1013.34 and 1079.52 MHz against 948.64, 1013.33 and 1079.53), and within 0.03 % at band 4, fine 122 at ff (1016.46 against 1016.73 MHz, a code between two table points, read through the cubic). Both are schematic.

### Coarse settling

The DCO's offset and coarse current pass a low-pass filter that the controller bypasses with `dco_byp` for 16 cycles after each band change. The engine keeps the band's lag as a frequency offset: when an applied coarse code changes, the offset takes the difference between the old and the new band at the present fine code, so the frequency is continuous, and it then decays to first order with `dco_coarse_tau_fast_ns` while `dco_byp` is high and `dco_coarse_tau_slow_ns` while it is low. The fine code acts at once. The offset does not decay while the DCO is stopped, and a start clears it, because the DCO pulls its coarse filter to the rails while `en` is low. The offset is held through each DCO period at its value half way to the next edge, which keeps the phase of a settling band right to second order in the period. For example a 30 MHz step with a 40 ns bypass leaves 0.55 MHz after the 160 ns strobe, which then decays with the slow constant. A change that comes without the strobe, which is how the controller takes a band-tracking step in lock, decays with the slow constant from its first edge, so the band moves as a ramp of about 10 to 20 µs. The cell's strobed step is S-shaped, so the fast constant is fitted to leave the cell's share of the step at the strobe's end rather than to the shape inside it (failure note "The model's strobed band step keeps a tail of the move").

### Start

Every start, at a cold start, a wake or a restore, finds the coarse filter discharged, so the DCO's frequency after its enable follows the start that the `dco` bench's enable run gives at that corner with the controller's 640 ns strobe (the DCO notes describe the run). The engine multiplies the frequency of the present codes by a table of ratios, `dco_restart_ratio_000` onward, one every `dco_restart_step_ns` from the enable, linear in between and 1 after the last. The model bench tables the bench's record every 5 ns with `whelk_measure start-table`, against the record's final frequency. For example, at tt the ring runs at about 0.12 of its codes' frequency for the first 150 ns while the coarse diodes slew, and is within 1% after about 300 ns. Like the coarse offset, the ratio is taken half way to the next DCO edge, and that point is found from the slow start's own frequency. With `dco_restart_points 0` the DCO starts at its codes at once, as the DCO before the coarse filter did.

The table is measured at the code near 1.0 GHz. The lowest bands start about twice as slowly, because the diodes slew at their smaller DAC current, and the model does not show that.

On the provisional tt file with the start table of the `model` bench's own tt run in place of its start at once (schematic, from an 800-cycle record that the enable run then took, 165 points, `enable_settle_ns` 314.1 ns; that bench run then stopped in its noise step), `whelk_model relock` gives a worst wake of 1.08 µs to within 1% and 200 ps, against 1.06 µs with the start at once, and `whelk_model coldstart` 34.1 µs to the lock flag. Both include the controller's 800 ns wait after the start.

## Parameters

A parameter file has one `name value` pair a line. Blank lines and lines that start with `#` are skipped. A line with anything other than a name and one finite number, a name given twice, a missing name or an empty file stops the run with a message. `tests/cases/model_tt.txt` is the provisional tt file. Its values are typed in from the committed tt results and the plan's budgets until the corner's block runs write the file.

| name | unit | meaning | comes from | provisional tt value |
|---|---|---|---|---|
| `vdd_v`, `temp_c` | V, °C | supply and die temperature of the runs | the corner | 1.2, 27 |
| `dco_fine_points`, `dco_fine_code_00` onward | count, code | fine codes of the table, increasing from 0 to 255 | the `model` bench (17 codes: 0, 16, ..., 240, 255) | not given |
| `dco_band_mhz_00_00` .. `_31_KK` | MHz | frequency of band CC at fine code KK of the table | the `model` bench's DCO table | not given |
| `dco_fine_cubic` | 0/1 | monotone cubic through the points (1) or straight lines (0) | the `model` bench writes 1 | not given |
| `dco_fine0_mhz_00` .. `_31` | MHz | older form: band frequency at fine 0 | `dco` bench sweep | 334.3 + 33.80·c |
| `dco_fine255_mhz_00` .. `_31` | MHz | older form: band frequency at fine 255 | `dco` bench sweep | 71.0 above fine 0 |
| `dco_fine_knee_code`, `dco_knee_mhz_00` .. `_31` | code, MHz | older form: optional third point of every band, with the frequency linear on each side of it | the `loop` bench's preset and the stand-in's middle point | not given |
| `dco_table_vdd_v`, `dco_table_temp_c` | V, °C | conditions of the band table | the corner | 1.2, 27 |
| `dco_tempco_per_k` | 1/K | drift of a fixed code, used for every band without a line of its own | the `model` bench, band found for N = 10 at fine 128 | 0.00020 |
| `dco_tempco_per_k_00` .. `_31` | 1/K | optional drift of each band | the `model` bench's drift points | not given |
| `dco_supply_per_v` | 1/V | supply sensitivity of a fixed code | the metamodel at the code nearest 1 GHz | 0 |
| `tdc_step_ps` | ps | mean step | `tdc` bench | 27.6 |
| `tdc_table_points`, `tdc_table_offset_ps_000`, `tdc_table_count_000`, `tdc_table_sign_000` onward | count, ps, k, 0/1 | measured form: the continuous table, offsets increasing, k = 0 somewhere and k ≥ 1 at both ends | `tdc` deck's `tdc_table.txt` through `whelk_measure tdc-table` | not given |
| `tdc_first_edge_late_ps`, `tdc_first_edge_early_ps` | ps | ideal form: size of t_div - t_ref where k goes from 0 to 1, divided clock late and early | design value | 27.6 and 27.6 |
| `tdc_sign_offset_ps` | ps | ideal form: difference at which the arbiter flips | design value | 0 |
| `tdc_dither_ps_per_code` | ps | reference delay per dither code | `tdc` bench dither span / 8 | 3.45 |
| `divider_delay_ps` | ps | DCO edge to divided edge | `divider` bench | 329 |
| `divider_high_cycles` | DCO cycles | high time of the divided clock | `divider` bench | 3 |
| `dco_jitter_fs` | fs | rms period jitter at 1 GHz, white frequency noise | DCO noise sensitivity runs | 1000 (plan budget) |
| `dco_flicker_corner_hz` | Hz | offset where flicker frequency noise equals the white part | DCO noise sensitivity runs | 100000 (placeholder) |
| `tdc_noise_fs` | fs | rms input noise of the TDC a sample | TDC noise runs | 1000 (placeholder) |
| `dco_coarse_tau_fast_ns`, `dco_coarse_tau_slow_ns` | ns | time constants of the coarse path with the bypass closed and open, 0 for a band that applies at once | the `dco` bench's coarse step, run inside the `model` bench with and without the strobe, through `whelk_measure coarse-tau` | 0 and 12700 (a strobed change applies at once, as the dco bench's step is within 1 % by the end of the strobe, and a slow constant fitted at tt) |
| `dco_restart_points`, `dco_restart_step_ns`, `dco_restart_ratio_000` onward | count, ns, ratio | frequency after the enable over that of the codes, at equal steps from the enable; no points for a DCO that starts at its codes | the `dco` bench's enable run, run inside the `model` bench, through `whelk_measure start-table` | 0 (a start at the codes) |

The band lines spread the `dco` bench's lowest and highest frequencies (334.3 and 1452.7 MHz) and its 71 MHz fine range evenly over the 32 bands, which gives 0.278 MHz a fine code near 1 GHz. The TDC's first code edges are the design's one step. The tt schematic does not meet that yet (it reads k = 1 from -40 to 40 ps), and the settling figures depend on it (see below). A period jitter of 1 ps at 1 GHz is -90 dBc/Hz at 1 MHz for white frequency noise, which is the plan's DCO row. The noise values are therefore budgets and placeholders, not measurements, until the noise runs exist.

The white part of the DCO noise is a fresh Gaussian fractional frequency error each period, scaled so that its spectrum is 2σ²/1 ns for a period jitter σ at 1 GHz. The flicker part sums first-order processes, one every half decade from 1 kHz to 100 MHz, of equal variance, so their spectrum follows 1/f and meets the white level at the corner. Every source draws from its own `std::mt19937_64` stream, seeded from `--seed` (1 by default), so switching one source off leaves the others' sequences unchanged.

### DCO table

The `model` bench measures the table on the schematic with the `dco` bench's own point runs (`measure_codes` and `measure_points` of `benches/dco.sh`), each point a transient from its own operating point, one ngspice process at a time. The corner's metamodel gives the estimates that set each point's time step and stop time, and a point that falls short is run again from what it read.

1. Fine 128 is measured in every band that the binary band search tries for the six targets N·100 MHz (16, then one trial a bit), in the band it finds (b_N), in the band above (the band choice may move there) and two bands up (b_N - 2 above band 29), where the TDC calibration runs. The search is replayed on the measured points, and any new band it tries is measured in a further round.
2. b_N is the highest band whose fine 128 is at or below N·100 MHz, as the search picks it. Every band of b_N and b_N + 1 over the six targets gets 17 fine codes (0, 16, ..., 240, 255), whose estimates are the fit scaled to the band's measured fine 128.
3. The drift of each b_N at fine 128 is measured over eight periods at the corner's temperature and 10 °C inward (both sides at tt, 115 °C at ss, -30 °C at ff).

The parameter file then gets all 32 bands at the 17 codes with `dco_fine_cubic 1`. The measured bands are as measured, and every other band is the fit at the corner's supply and temperature, scaled so that its fine 128 equals the measured one where step 1 has it and unscaled otherwise. Each band's drift is linear in the band number between the measured bands and held beyond them, and `dco_tempco_per_k` is the drift of b_10. The bench prints the bands (`dco_band_nN`, `dco_table_bands`, `dco_fine128_bands`), the fit's largest error against the measured table points (`fit_table_error_max_pct`, signed, fit over schematic), the drift of b_10 on the schematic and in the fit (`dco_drift_b10_pct_per_k`, `fit_drift_b10_pct_per_k`), and the CPU time of the three steps (`dco_table_cpu_minutes`).

## Runs

Every run prints `name = value` lines and exits non-zero without figures when it can't give them (a parameter missing, no lock in time, a record that can't be analysed).

    whelk_model RUN PARAMETERS [options]

| option | runs | meaning |
|---|---|---|
| `--seed S` | all | seed of the noise streams (1) |
| `--dump FILE` | settle | phase error, fine code and lock flag of every cycle after the step |
| `--sigma-delta on\|off` | bandwidth, jitter | the filter's fine-code sigma-delta, CONTROL bit 4 (on, its reset value) |
| `--fine-quantization on\|off` | bandwidth | off drives the DCO from the filter's unrounded code (on) |
| `--metamodel FIT` | all | the DCO from a fitted metamodel instead of the band table |

| run | what it does | figures |
|---|---|---|
| `settle` | the loop bench's settling run: codes for 1.0 GHz nearest mid-range, r from the measured TDC step (`tdc_step_ps`), c from the band's fine gain, Kp and Ki from the normalization, gear shift after the release, the divided clock 300 ps late at the first compared edge, then the 0.35-step sine from cycle 64 to 127, no noise, the dither on; an unmodulated twin for the limit cycle | `start_error_ps`, `settling_ns`, `overshoot_pct`, `phase_rms_last32_ps`, `phase_pp_last32_ps`, `settling_band_ps`, `limit_cycle_pp_last64_ps`, `limit_cycle_rms_last64_ps`, `settle_locked`, the modulation transfer |
| `coldstart` | reset release to the lock flag of `whelk_ctrl` at each point | `cold_start_us` (worst) and `cold_start_us_nN`, the preset error `preset_error_pct_nN`, `preset_error_max_pct` (signed) and `preset_error_abs_max_pct`, the gain ratio `gain_ratio_nN`, `gain_ratio_min` and `gain_ratio_max`, and `r_cal_error_max_pct` |
| `coldstart_die` | cold starts at N = 5 with the die -10, -5, -2.5, 0, +2.5, +5 and +10 °C from the corner, each with its own seed; an offset that leaves -40 to 125 °C is skipped | `cold_start_die_us` (worst), `cold_start_die_us_minus10` .. `_plus10`, `cold_start_die_failures`, `cold_start_die_skipped`, and `cold_start_die_failed_*` or `cold_start_die_skipped_*` for each such offset |
| `die_sweep` | cold starts at every point with the die -10 to +10 °C from the corner in 0.1 °C steps (1206 starts), each with its own seed; an offset that leaves -40 to 125 °C is skipped | `die_sweep_starts`, `die_sweep_failures` (no lock flag within 6000 cycles), `die_sweep_cold_start_us` (worst), `die_sweep_r_error_max_pct` (largest size), `die_sweep_r_error_rms_pct`, `die_sweep_r_misses` (more than 6 % off), and for each start `die_sweep_nN_OFFSET_r_error_pct` with `_us` or `_failed` |
| `fill` | cold start at N = 10, the table-fill command, and the lock back at home | `fill_us`, `fill_points`, `fill_cal_fail`, `fill_preset_error_pct_nN`, `fill_gain_ratio_nN`, `fill_preset_error_max_pct`, `fill_gain_ratio_min`, `fill_gain_ratio_max` |
| `calibration` | cold starts at every point from eight DCO start phases, each with its own noise seed, and the calibrated r and c read over the register port | `r_cal_error_min_pct`, `r_cal_error_max_pct`, `r_cal_error_mean_pct`, `gain_ratio_min`, `gain_ratio_max` |
| `relock` | wakes and moves from stored codes with the die 10 °C away | `relock_us`, `wake_us`, `move_us`, `relock_lock_flag_us`, and where the worst was (`relock_worst_*`) |
| `bandwidth` | closed-loop transfer of a reference phase modulation at N = 5 to 10, with calibrated and with design gains | `bandwidth_min_mhz`, `bandwidth_max_mhz`, `peaking_max_db`, the `_uncal_` variants, one figure a ratio |
| `jitter` | output phase spectrum at 1.0 GHz, integrated from 10 kHz to 50 MHz, and each source's share | `jitter_ps`, `jitter_SOURCE_ps` |

The die sweep is there for the TDC calibration. Each band's drift moves the slip of the band two away by about 0.0005 of the divided period a kelvin, so over 20 K the slip of each point crosses some of the fractions p/q of the divided period near which a constant slip samples only q phases (failure note "tdc_cal: slips near simple fractions of the divided period"). The r error is taken against the model's TDC step (`tdc_step_ps`, the `tdc` deck's delay over 15 stages of its lines, divided by 15). The calibration's weighted window measures the mean of the code edges 9 to 16 in the deck's table, which lie about 2 % further out at tt (on the tt parameter file of a `model` bench run of this calibration, seed 1, at most 4.2 % off over the sweep, rms 2.1 %). On the same parameter files the `calibration` run's 48 cold starts read r +0.8 to +3.2 % off at tt (mean +2.0 %), +1.5 to +2.9 % at ss (+2.2 %) and -1.0 to +2.7 % at ff (+1.5 %), where the calibration with three LFSR bits read -2.4 to +6.1, -1.8 to +6.9 and -6.5 to +8.7 %.

The cold starts check the two numbers that the gain calibration hands the loop. The preset error is the frequency of the codes at the release, the first rising reference edge with `div_run` high after the DCO went to the preset, against N·100 MHz, in percent. The gain ratio is the calibrated fine gain over the band's own slope at the code where the lock flag rose. `c_cal` is UQ1.15 in divided edges a fine code at N = 5 over 512 reference cycles, so it is c/32768·5/(512·10 ns) in Hz a code, and the slope is the centred difference of the DCO over ±1 code (one-sided at 0 and 255). For example c = 32768 is 0.977 MHz a code. A cold start at the die offsets that gives no lock flag within 6000 cycles counts as failed, and the worst time is taken over the others. The fill run follows the controller over STATUS every cycle, reads `c_cal` once in each filled point's hold, and counts the valid entries at the end through TABLE_SELECT and TABLE_CODES. A `cal_fail` during the fill still gives `fill_points` of what was stored, with `fill_cal_fail` at 1.

Settling time and overshoot use the library code behind `whelk_measure phase`, with the same 10% band around the mean of the last quarter of the record, on the reference and divided edges at the TDC. The start error is placed as the bench places it, with a pre-run that finds the natural phase of the first divided edge and a phase step on every reference edge from the first compared one. `settle_locked` is 1 when the lock flag is up at the end and every one of the last 64 words has k ≤ 2. Of the last 64 cycles the run prints the mean phase error, the rms about that mean and the peak-to-peak spread.

The bandwidth run cold-starts `whelk_ctrl` at each point with the dither on, waits 300 cycles past the lock flag, and then applies one tone after another at 0.25 to 6.25 MHz (100 MHz divided by 400 down to 16). Each tone has a peak of 0.4 TDC steps, starts at zero phase, settles for at least 200 cycles and is recorded over a whole number of periods of at least 32000 cycles. A twin of the loop with the same seeds runs beside it without the modulation, and the response is the difference of the two output time errors. The noise sources draw the same sequences in both loops, so the noise still acts on the TDC as it does in lock but drops out of the gain estimate (failure note "Model peaking read the loop's own noise"). The twin must be in step with the loop before the first tone, or the run fails. The gain at each tone is the ratio of sines fitted to that response and to the reference modulation, each together with an offset and a ramp. When the gain at 6.25 MHz is still above -3 dB, tones at 8.3 MHz up to a third of the reference follow until it is not. The bandwidth is the first -3 dB crossing, interpolated on a log frequency axis, and the peaking is the highest gain above 0 dB. The `_uncal_` figures come from the same runs with the design-gains bit set, so the gains are computed from the design TDC step and DCO gain instead of the calibrated ones.

The relock run makes six tours of the six points at each of +10 and -10 °C. A tour cold-starts at 1.0 GHz, fills the table on command at the corner's temperature, moves to its first point and locks there, and enters standby. The die temperature then moves by 10 °C and the model wakes the controller. From the wake the tour moves through the other five points in its own order, and each point is visited once because a lock rewrites that point's entry. The orders are the three zigzag paths 0-1-5-2-4-3, 1-2-0-3-5-4 and 2-3-1-4-0-5 (points 0 to 5 for N = 5 to 10), each run both ways, which together hold every ordered pair of points exactly once and start at every point once. A relock is timed from the edge of the request (the falling standby request, or the register write) to the point after which the DCO stays within 1% of the target frequency in every reference cycle and every divided edge lies within 200 ps of its reference edge. A reference edge with no divided edge within half a period counts as outside. That makes 12 wakes and 60 moves, 72 relocks in all.

The jitter run locks `whelk_ctrl` at 1.0 GHz with the dither on, records 131072 reference cycles and takes a Welch spectrum of the output time error (Hann window, 16384-point segments, half overlap, 6.1 kHz resolution). The integrated jitter is an estimate from the simulated noise sensitivities in the parameter file, the TDC quantization and the fine-DAC quantization of the event run. The run is repeated with one source off at a time, and a source's share is the root of the difference of squares. The fine-DAC quantization is switched off by driving the DCO from the filter's unrounded code. The last figure, `jitter_tdc_quantization_ps`, is the run with no random source and no fine quantization, so it holds only the TDC quantization under the dither. It is not random jitter.

## Results on the schematic DCO table

One `signoff sim` of the `model` bench at tt, ss and ff on this branch gave the figures below (model on the schematic DCO table and the corner's other block parameters, seed 1). The DCO rows are schematic, from the bench's own point runs.

| figure | tt | ss | ff |
|---|---|---|---|
| band found for N = 5 to 10 (b_N), schematic | 0, 1, 2, 4, 5, 7 | 1, 3, 5, 8, 11, 15 | 0, 0, 0, 1, 2, 3 |
| bands with 17 codes, bands with fine 128 | 9, 11 | 12, 17 | 5, 9 |
| fit's largest error against the measured table points | +6.99 % | +11.05 % | -4.43 % |
| drift of b_10 at fine 128, schematic and fit | +0.0437 and +0.0473 %/K | +0.0397 and +0.0017 %/K | +0.0306 and +0.2923 %/K |
| cold start, worst over N = 5 to 10 | 37.54 µs | 37.43 µs | 38.11 µs |
| preset error at the release, N = 5 to 10 | +0.084, +0.199, +0.068, +0.064, +0.069, +0.064 % | +0.023, +0.161, +0.082, +0.068, +0.107, -0.067 % | **+0.717**, -0.008, +0.025, +0.066, +0.078, +0.075 % |
| calibrated over local fine gain, N = 5 to 10 | 0.948, 0.965, 0.964, 0.990, 0.960, 0.972 | 0.945, 0.941, 0.962, 0.944, 0.913, **0.829** | 0.943, 0.989, 0.944, 0.951, 0.922, 0.977 |
| cold start at N = 5 with the die off the corner, worst | 37.63 µs (-10 to +10 °C) | 37.34 µs (-10 to 0 °C) | 38.60 µs (0 to +10 °C) |
| table fill: command to lock at home, entries | 176.4 µs, 6 | 176.0 µs, 6 | 177.1 µs, 6 |
| table fill: largest preset error, gain ratios | +0.151 %, 0.916 to 0.990 | -0.081 %, 0.865 to 0.980 | +0.490 %, 0.917 to 0.968 |
| relock, worst; wake, worst | 1.17 µs, 1.08 µs | 1.09 µs, 1.02 µs | 1.11 µs, 1.11 µs |
| bandwidth, calibrated, N = 5 to 10 | 2.022, 1.884, 1.952, 1.749, 1.922, 1.787 MHz | 1.552, 1.489, 1.510, **1.482**, 1.587, 1.740 MHz | 2.049, 1.696, 1.862, 1.730, 1.978, 1.593 MHz |
| peaking, calibrated | 0.97 dB | 1.17 dB | 1.04 dB |
| jitter 10 kHz to 50 MHz at 1.0 GHz, an estimate | 6.11 ps | 6.80 ps | 7.86 ps |
| CPU of the bench corner, of which the DCO table | 24.0 and 4.2 min | 23.7 and 4.5 min | 23.2 and 2.2 min |

The same bench run once more on the same commit gave the same tables and model figures, at 18.0, 17.6 and 17.5 CPU minutes, before the table's own time was printed. Its metamodel step took 60 s of CPU against 73 to 75 s in the run above on a busier machine, so the machine's load accounts for most of the difference, and the bench corner is near or over its 20-minute budget depending on it. The table costs about 1.3 s of CPU a point under that load: 144, 192 and 80 points of the 17-code tables at tt, ss and ff, 11, 17 and 9 points at fine 128, and 18, 12 and 8 drift points of eight periods.

Every cold start at the die offsets locked, and the offsets that leave -40 to 125 °C were skipped (+2.5 to +10 °C at ss, -10 to -2.5 °C at ff). Against the last run on the metamodel (README, same benches otherwise), the cold start is about 3 µs longer at every corner (34.7, 34.1 and 35.2 µs before), the least bandwidth is higher at tt and ff (1.509 and 1.483 MHz before) and about equal at ss (1.465 MHz), the relock is shorter (1.30 and 2.47 µs at tt and ss, and no lock flag within 20 µs of a wake at ff before), and the jitter moves by at most 0.4 ps (6.03, 7.18 and 7.76 ps before).

Three rows miss. At ss the calibrated gain at N = 10 is 0.829 of the local one. The loop locks in band 16 at fine 122, but the chord placed the 64-code step at 129 to 193, where the band is about a sixth flatter. The step also counts only 14 edges there, and c has a resolution of one edge in 64 codes (512 in UQ1.15), so one edge is 7 % of c. At ff the preset at N = 5 is 0.717 % high. The loop locks in band 0 at fine 28, the steepest part of the bow, and the step (11 to 75) puts the preset three codes above the code that hits 500 MHz, because it interpolates linearly along the bow. The least bandwidth at ss, 1.482 MHz at N = 8, stays just under its 1.5 MHz limit, as it was on the metamodel. The step codes and counts above come from a run of the same files with the step registers read out (STEP_CODE, STEP_LOW, STEP_HIGH), which the bench does not print.

### With the TDC calibration closed on returns

The CI run of commit 1eab195 ran the `model` bench with the calibration of the failure note "tdc_cal: slips near simple fractions of the divided period" on the same block runs as the table above (model, seed 1):

| figure | tt | ss | ff |
|---|---|---|---|
| cold start, worst over N = 5 to 10 | 37.78 µs | 37.48 µs | 38.19 µs |
| preset error at the release, worst | +0.199 % | +0.072 % | **+0.490 %** |
| calibrated over local fine gain | 0.938 to 0.964 | **0.892** to 0.965 | 0.930 to 0.989 |
| r error of the six cold starts, largest | +3.17 % | +2.60 % | +1.49 % |
| die sweep (1206, 606 and 606 starts): failures, slowest lock | 0, 38.41 µs | 0, 37.77 µs | 0, 38.84 µs |
| die sweep: r error worst, rms | 4.16 %, 2.10 % | **6.26 %**, 2.17 % | 4.97 %, 1.77 % |
| cold start at N = 5 with the die off the corner, worst | 37.70 µs | 37.46 µs | 38.65 µs |
| relock, worst; wake, worst | 1.18 µs, 1.10 µs | 1.05 µs, 1.04 µs | 1.10 µs, 1.10 µs |
| bandwidth, calibrated, N = 5 to 10 | 1.936, 2.006, 1.916, 1.867, 1.876, 1.881 MHz | 1.548, 1.585, 1.513, 1.524, 1.526, 1.625 MHz | 2.093, 1.790, 1.821, 1.877, 1.786, 1.780 MHz |
| peaking, jitter | 0.90 dB, 6.14 ps | 1.18 dB, 6.76 ps | 0.92 dB, 7.21 ps |

The least bandwidth at ss is now 1.513 MHz, over its 1.5 MHz limit, where the calibration with three LFSR bits gave 1.482. The preset at ff and N = 5 and the gain ratio at ss and N = 10 changed as well (0.717 % and 0.829 in the run before, whose causes are given above); both still miss. The calibration hands the gain step a spacing taken at the run's mean fine code and ends a few cycles later, but which of these moved the two figures was not traced.

## Results at tt

All figures below come from the model (`whelk_model`, seed 1 unless named) with the provisional parameter file `tests/cases/model_tt.txt`, at tt (1.2 V, 27 °C). The `whelk_ctrl` runs used an earlier controller, whose TDC calibration divided by the samples and ramped the fine code, and the bandwidth runs had no unmodulated twin. The figures at three corners below are the current ones.

| run | figure | value |
|---|---|---|
| settle | start error, settling, overshoot | 300.0 ps, 100.1 ns, 23.0 % |
| settle | last 64 cycles: rms about the mean, peak to peak, mean | 3.69 ps, 21.83 ps, -1.24 ps |
| settle | lock, largest k of the last 64 words | locked, 0 |
| coldstart | reset release to lock flag, worst over N = 5 to 10 | 31.2 µs (31.0 to 31.2) |
| calibration | r error against the model's TDC step, 48 cold starts | -3.8 to +16.8 %, mean +6.2 % |
| calibration | c error against the model's fine gain, 48 cold starts | -0.97 to +1.78 % |
| relock | worst relock, and where | 0.42 µs, wake at N = 5 with the die 10 °C warmer |
| relock | worst wake, worst move, worst lock flag | 0.42, 0.34, 1.21 µs |
| bandwidth, sigma-delta off | calibrated: bandwidth, peaking | 2.13 to 4.82 MHz, 1.14 dB |
| bandwidth, sigma-delta off | design gains: bandwidth, peaking | 2.20 to 4.91 MHz, 1.49 dB |
| bandwidth, sigma-delta on | calibrated: bandwidth, peaking | 2.28 to 2.48 MHz, 0.83 dB |
| bandwidth, sigma-delta on | design gains: bandwidth, peaking | 2.31 to 2.52 MHz, 0.79 dB |
| bandwidth, sigma-delta on, seed 2 | calibrated: bandwidth, peaking | 2.20 to 2.45 MHz, 0.96 dB |
| bandwidth, sigma-delta off, DCO on the unrounded code | calibrated: bandwidth, peaking | 2.28 to 2.52 MHz, 0.83 dB |
| jitter, sigma-delta off | integrated 10 kHz to 50 MHz at 1.0 GHz, seeds 1 and 2 | 8.60 and 8.89 ps |
| jitter, sigma-delta on | integrated 10 kHz to 50 MHz at 1.0 GHz, seeds 1 and 2 | 7.31 and 7.31 ps |

| jitter share, seed 1 (ps) | sigma-delta off | sigma-delta on |
|---|---|---|
| DCO white noise | 8.17 | 7.02 |
| DCO flicker noise | 2.73 | 2.15 |
| TDC noise | 1.05 | 0.84 |
| fine-DAC quantization | 4.63 | 0.99 |
| TDC quantization alone, no random source | 1.58 | 1.58 |

The sigma-delta reset to off in `whelk_ctrl` when these runs were made, and now resets to on. Without it the bandwidth rises to 4.8 MHz at N = 5, because Kp is then a fraction of a fine code a half step and rounding acts as a threshold (failure note "Loop bandwidth rises at low N when the fine code is only rounded"). With it the bandwidth and peaking rows are met at tt, but the calibrated bandwidth sits near the 2.5 MHz top of its window, because that TDC calibration read the step about 6% high on average (failure note "TDC step calibration read high in the loop model"). The uncalibrated figures use the 30 ps design step against the model's 27.6 ps, so they come out about 9% higher than a perfect calibration would. The shares are estimates from differences of two noisy runs, so a small share can read zero.

The loop bench's settling run at tt gave 220 ns and 28% on the schematic TDC and bias. The model gives 100 ns and 23% with the design's first code edges. With the first code edges moved to 2 ps, closer to what the tt schematic reads, the same run gives 330 ns and 36.5%. The settling comparison therefore waits for the measured code edges of each corner. The settling time is also sensitive to the wander in lock, which can cross the 30 ps band late in the record.

## Results at three corners

The `model` bench measures the blocks at its corner (the DCO metamodel, the noise sensitivities, the `tdc` and `divider` decks and the DCO's coarse settling), writes the parameter file and runs the model. The coarse settling comes from the `dco` bench's own band step near 1.0 GHz (`dco_coarse_settle` of `benches/dco.sh`, with its 160 ns strobe) and the same step run again with `byp` low for 160 cycles, a third of the strobed record, which reads the slow constant about 2 % longer than a record as long as the strobed one (19.91 against 19.47 µs at tt). Both runs are made only here, and the model bench prints the coarse and start settling rows from them. `whelk_measure coarse-tau` takes the settled frequency from the strobed run's last quarter, picks the fast time constant that leaves the share of the step that the strobed run still has in the strobe's last 20 ns (no less than 0.1 %), and takes the slow one from the slope of the log of the remaining lag in the open run, which a filter of microseconds gives within a few hundred nanoseconds. A hand run of that step at tt on the first-cut schematic (band 13 to 14, fine 128) gave a fast constant of 41.0 ns and a slow one of 3.75 µs, with a step of 34.1 MHz to 1055.0 MHz. After its strobe that DCO still rises by about 4.5 MHz a microsecond, which the first-order path does not hold, and the `dco` bench's own settling figure fails on it. One `signoff sim` of the bench at tt, ss and ff, on the resized DCO and trimmed TDC of this branch, gave the figures below (model on schematic parameters, seed 1). The calibrations are the final ones: r counted over the divided edges with three LFSR bits on the fine code, and the fine gain accepted from 0.12 to 0.90 MHz a code. The window has since grown to 0.95 MHz a code, which changes nothing here because the largest gain at these corners is 0.72. The bandwidth run takes the response against an unmodulated twin of the loop.

| figure | tt | ss | ff |
|---|---|---|---|
| cold start, worst over N = 5 to 10 | 31.24 µs | 31.23 µs | 31.68 µs |
| relock, worst wake or move, die 10 °C away | 0.41 µs | 0.36 µs | 0.45 µs |
| wake, worst | 0.41 µs | 0.33 µs | 0.45 µs |
| bandwidth over N = 5 to 10, calibrated | 2.135 to 2.329 MHz | 1.784 to 2.006 MHz | 1.766 to 1.972 MHz |
| peaking, calibrated | 0.80 dB | 0.78 dB | 1.02 dB |
| bandwidth and peaking with the design gains | 3.24 to 5.75 MHz, 0.60 dB | 0.84 to 2.03 MHz, 1.50 dB | 8.55 to 12.55 MHz, 0.52 dB |
| largest r and c error of the six cold starts | +3.9 %, +4.1 % | +2.5 %, +4.7 % | -5.8 %, +3.6 % |
| jitter 10 kHz to 50 MHz at 1.0 GHz, an estimate | 15.57 ps | 12.31 ps | 20.25 ps |
| jitter shares: DCO white, DCO flicker | 12.26, 10.60 ps | 11.83, 8.42 ps | 14.21, 15.12 ps |
| jitter shares: TDC noise, fine-DAC quantization | 0.94, 1.26 ps | 0.94, 0.99 ps | 0.45, 1.64 ps |
| TDC quantization alone, no random source | 1.45 ps | 1.68 ps | 0.96 ps |
| DCO L(1 MHz) from the noise step | -83.6 dBc/Hz | -85.7 dBc/Hz | -82.4 dBc/Hz |

The CI sign-off run of the merged project, whose block benches had been shortened (the TDC edge search corrected and the metamodel's pin buffers dropped), gave cold starts of 32.0, 31.2 and 32.0 µs, relocks of 0.43, 0.37 and 0.47 µs, bandwidths of 2.11 to 2.25, 1.83 to 2.08 and 1.85 to 1.92 MHz, peaking of 0.88, 0.69 and 0.93 dB and jitter of 15.75, 12.17 and 20.37 ps at tt, ss and ff (model). The DCO's white and flicker shares there were 12.2 and 10.7 ps at tt and 15.0 and 15.2 ps at ff.

Every row but the jitter is met at every corner. The bandwidth sits 7 to 16 % above the 2 MHz design at tt and up to 12 % below it at ss and ff, TDC calibration error included (its rms is 2.2, 1.7 and 4.0 % at tt, ss and ff in the `calibration` run on the same parameter files). The design gains are printed only. At ff they give 8.5 to 12.5 MHz, because the ff fine gain is 2 to 2.6 times the 0.28 MHz a code that they assume.

The jitter misses at tt and ff, and the DCO sets it. Its phase noise is 6 to 8 dB above the plan's -90 dBc/Hz, and the DCO's white and flicker shares alone come to 16.2 ps at tt and 20.7 ps at ff. The loop can't take that out within the bandwidth row. The integrated jitter of white frequency noise falls only as the square root of the bandwidth, so 15 ps at ff would need about 1.8 times the bandwidth, far over 2.5 MHz, and raising the damping moves the white share by a few percent while it raises the flicker share. The fix belongs to the DCO (lower L(1 MHz), above all its flicker corner near 1 MHz).

### With the dither running

Every other figure in this document was made with two reset cycles, so the dither stayed 0 in all of them. One `signoff sim` of the model bench at tt before and one after the three-cycle reset, on the same block runs and so on the same parameter file, gave the figures below (model on schematic parameters, seed 1).

| figure | dither at 0 | dither running |
|---|---|---|
| cold start, worst over N = 5 to 10 | 32.00 µs | 32.02 µs |
| relock, worst wake or move, die 10 °C away | 0.43 µs (wake at N = 6) | 0.41 µs (wake at N = 7) |
| wake, move, lock flag, worst | 0.43, 0.33, 1.27 µs | 0.41, 0.31, 1.25 µs |
| bandwidth over N = 5 to 10, calibrated | 2.105 to 2.252 MHz | 2.024 to 2.176 MHz |
| peaking, calibrated | 0.88 dB | 0.95 dB |
| bandwidth and peaking with the design gains | 3.20 to 5.51 MHz, 0.62 dB | 2.96 to 5.12 MHz, 0.73 dB |
| largest r and c error of the six cold starts | -3.23 %, +4.15 % | -2.22 %, +4.15 % |
| jitter 10 kHz to 50 MHz at 1.0 GHz, an estimate | 15.75 ps | 16.20 ps |
| jitter shares: DCO white, DCO flicker | 12.16, 10.72 ps | 11.47, 10.86 ps |
| jitter shares: TDC noise, fine-DAC quantization | 0.65, 1.43 ps | 0.65, 1.02 ps |
| TDC quantization alone, no random source | 1.23 ps | 1.64 ps |

The cold start is timed from the reset release, which now comes 10 ns later, so it moves by no more than 30 ns at any ratio. The calibrated bandwidth is 3 to 5 % lower at every ratio, 1 to 9 % above the 2 MHz design instead of 5 to 13 %, and the design-gain bandwidth falls by 4 to 13 %. The bandwidth, peaking, cold-start and relock rows stay met. The jitter row, already missed, misses by 0.45 ps more. The rise is not seed scatter, since the jitter run alone on the same files with seeds 2 and 3 gave 15.64 and 15.68 ps with the dither at 0 and 16.15 ps for both with it running. The run with no random source rises from 1.23 to 1.64 ps, because its TDC quantization now acts under the dither, but in quadrature that accounts for only about 0.04 ps of the total. The DCO flicker share rises by 0.14 to 0.33 ps on the three seeds, the way a loop about 4 % narrower would move it, while the white share falls by 0.7 ps on all three, which a narrower loop does not explain. The split was not taken further.

### Planted circuit fault

`tests/faults/tdc_launch_trim_width.patch` types the pmos trim on the first node of the TDC's b launch line 0.249u wide instead of 2.49u. The chain then starts early and the first code edges close in from about 0.89 to 0.70 and 0.71 of a step at tt, from 1.13 and 1.19 to 0.70 and 0.64 at ss, and from 0.91 and 1.19 to 0.69 and 0.78 at ff (tdc deck of the model bench, schematic). The dithered TDC then has more gain around zero than the code density sees, and one `signoff sim` of the model bench on the patched copy gave:

| figure | tt | ss | ff |
|---|---|---|---|
| bandwidth over N = 5 to 10, calibrated | 2.70 to 2.93 MHz | 2.81 to 3.22 MHz | 2.24 to 2.49 MHz |
| peaking | 0.72 dB | 0.68 dB | 0.86 dB |

The bandwidth row fails at tt and ss, against 2.33 MHz at most without the patch, and the TDC's own code-edge rows fail as well.

## Limits

The DCO's start follows one table, measured at the code near 1.0 GHz, at every code, and the bias has no settling. The coarse path settles to first order with one time constant for each state of the bypass. The supply term of the table comes from the metamodel at the code nearest 1 GHz, not from a direct run. Only the bands that the loop can lock in are measured at every table code, and the others follow the fit scaled at fine 128, so a start or relock that passes through them sees the fit's bow. The drift is measured at fine 128 of the bands found and applies to the whole band. The divider's delay is fixed and does not depend on the DCO frequency. The ideal TDC's steps are equal beyond the first code edge, and the measured TDC has no memory of the previous cycle's code. The relock run moves the die temperature in one step during standby, whereas a real die drifts slowly.

## Tests

| test | what it checks |
|---|---|
| `test_sim_params` | good file, suffixed, non-numeric, infinite and out-of-range values, a name without a value or with two, a name given twice, an empty or missing file; every line of the tt file is needed |
| `test_coarse_fit` | one band up at 1 GHz settling with 40 ns through the strobe and 8.4 µs without, one down with 30 ns and 2 µs, each constant within 3 and 5%; the share left at the strobe's end; twice each constant reads twice; a strobe that settles below 0.1 % reads the floor; the same fit from dump files; no step, an open run past the settled frequency, a step after the records, a record that ends in its strobe, a strobe of no length, a garbled, backward, empty or missing dump; a start table of a start at half of 1 GHz with 100 ns against the law at 100 and 200 ns within 0.003, twice the time constant, a 20 ns grid, a start from above; too few spans after the start and a zero step |
| `test_sim_settling` | the settling block on a 30 MHz step at one and two fast time constants, the end of a 160 ns strobe and one slow time constant after it, no decay while stopped, a two-band step up, zero time constants; the engine against the first-order law over the strobe and 150 cycles after it (within 1e-4 DCO cycles a reference period) and against the law at twice either time constant and with no settling; a step without the strobe against the slow law from its edge, told apart from a strobed law, from the fast constant and from twice the slow one; a missing, garbled, negative or repeated time constant; the start table between and beyond its points, rising and overshooting; the engine's first four periods from a start at half and a ramp to its codes (within 0.02 cycles); a stop inside a band's settling leaving no lag at the restart; a start table without points or step, with a ratio missing or extra, negative or zero, or a fraction or negative count of points |
| `test_sim_engine` | TDC decode at k = 0 on both signs and at saturation, dither delay; a measured table with edges at +29 and -41 ps and the flip at +5 ps read on both sides of every edge and of the flip, past either end of the table and at saturation; a table given with the ideal form, neither form, a point missing or extra, k of 17, a sign of 2 and an offset out of order; a DCO through a knee at fine 100 on both sides of it and in another band, knee points without their code, a knee above fine 255 and a knee at fine 255; DCO table and temperature, code choice; an open loop at a 0.998 ns DCO period and N = 10 whose first divided edge, every 9.98 ns period and every TDC word from +1218 to -1342 ps are known exactly; reference modulation and step; period jitter at 1 and 2 ns; flicker power over two octaves at three offsets |
| `test_sim_dither` | the model's dither code at every edge against `whelk_ctrl` in Icarus on the same inputs, from the reset up to 20 edges past the divider release; the Icarus codes 0 up to the release and then the LFSR sequence from its seed; a reset of two cycles refused; a missing, empty, cut or garbled codes file (unknown or out-of-range code, skipped edge, extra field, wrong or missing end line) |
| `test_sim_analysis` | transfer of twice the input 30° late on an offset and a ramp, a swapped sign, partial periods; -3 dB of a first-order 2 MHz response; peaking in both orders; integration of a known sine and of white noise; the worst of three in three orders; tail figures; settling; nearest divided edge on both sides and none; the signed largest value in both orders; the release after a calibration, from a hold and after a retrack, and none; preset errors of ±0.2 % and of twice the target; c of 32768 and 16384 in Hz a code and at half the reference period; centred and one-sided slopes; gain ratios of 1, 2 and 0.5; garbled inputs |
| `whelk_model_*` | a settle, a cold start with its gain ratios, the die cold starts without a failure and a fill of all six entries on the tt file, and refusal of a garbled file, a missing file and an unknown run |

### With the signed noise estimate

The noise bench now weights each device by its own signed transfer into the ring node and adds the devices in power (`doc/noise.md`), which puts the DCO's phase noise 6.5 to 8.5 dB above the figures in the tables above. The CI sign-off run of this design, with the dither running and the signed estimate, gave the figures below (model on schematic parameters, seed 1).

| figure | tt | ss | ff |
|---|---|---|---|
| DCO L(1 MHz) from the noise step | -76.1 dBc/Hz | -77.2 dBc/Hz | -75.8 dBc/Hz |
| white part of the DCO period jitter | 3.15 ps | 2.94 ps | 3.10 ps |
| cold start, worst over N = 5 to 10 | 32.79 µs | 31.53 µs | 50.78 µs |
| relock, worst wake or move | 0.48 µs | 0.37 µs | no lock flag within 20 µs of a wake to N = 5 |
| bandwidth over N = 5 to 10, calibrated | 1.870 to 2.145 MHz | 1.714 to 1.860 MHz | 1.742 to 1.994 MHz |
| peaking, calibrated | 0.90 dB | 0.97 dB | 0.92 dB |
| jitter 10 kHz to 50 MHz at 1.0 GHz, an estimate | 38.81 ps | 37.52 ps | 41.91 ps |
| jitter shares at tt: DCO white, DCO flicker, TDC noise, TDC quantization, fine-DAC quantization | 26.60, 29.79, 4.51, 1.64, 1.48 ps | | |

With about 40 ps rms of phase error in lock, the lock rule of 64 cycles in a row within two TDC steps is slow to be met where the step is smallest. At ff (20.3 ps) the cold start takes 50.8 µs and a wake finds no lock flag within the relock run's 2000 cycles, so the model bench prints no relock figure there and signoff reports the row as not measured. The bench runs each of the model's runs on its own, so one that fails leaves only its own rows without a figure. These misses follow from the DCO's noise and are listed in `signoff/pending` until the low-noise DCO is in the design.
