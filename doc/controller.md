# Controller

`whelk_ctrl` is the whole digital side of whelk. It brings the PLL up from reset, calibrates the loop gain, runs the loop filter, keeps the codes of the six DVFS points, moves between them, and parks in standby. Everything runs on the 100 MHz reference (`clk_ref`) with one asynchronous active-low reset. Most of it sits behind a latch-based clock gate that stops in standby. Only the standby synchronizer and the gate enable stay on the free-running reference.

The loop filter and its neighbours (`pi_filter`, `gain_norm`, `lock_detect`, `dither`, `band_track`, `track_shift`, `dvfs_table`) are described in the loop filter notes. This page covers the top, the sequencer, the calibrations and the register block.

| module | what it does |
|---|---|
| whelk_ctrl | top: standby handshake, clock gate, sequencer, output muxes |
| clock_gate | latch transparent while the clock is low, then an AND |
| coarse_bypass | output register of the coarse code and `dco_en`, the coarse-filter bypass strobe and the settling wait |
| edge_counter | 12-bit count of divided edges, crossed to the reference in Gray code through two flops |
| band_search | 5-bit binary search, or a linear search from a given band, at fine 128 |
| gain_cal | chord counts at fine 0 and 255 and a 64-code step at N = 5, gives c and the fine preset |
| edge_window | settling wait, then a divided-edge count over a fixed window, used by band_search and gain_cal |
| tdc_cal | weighted code density two bands off over a closed set of phases, moves the fine code off lanes, gives r and the band spacing |
| restoring_divider | one quotient bit a cycle, used in gain_cal for the preset and in tdc_cal for r and the spacing |
| regs | register block on the 16-bit port |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | 100 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low (the cold start begins when it rises) |
| standby | in | 1 | always-on level request: 1 enters standby, 0 wakes (held high through reset, it starts a restore) |
| reg_valid, reg_write | in | 1 | register access at a rising edge, write when `reg_write` is high |
| reg_addr | in | 5 | register address |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | read data, loaded at the edge of a read and held until the next one |
| div | in | 1 | divided clock |
| sign, q | in | 1, 16 | TDC word (arbiter and thermometer) |
| bias_en | out | 1 | bias enable, high from the start of the cold start |
| dco_en | out | 1 | DCO enable |
| dco_byp | out | 1 | bypass of the DCO's filters, high for 16 cycles from every applied band change other than a tracking step in lock, for 64 from the rise of `dco_en`, through the bias wait and restore, and for 16 from the end of lock on a band that a quiet tracking step set |
| coarse, fine | out | 5, 8 | DCO codes |
| div_run | out | 1 | divider run, released on a rising edge of `clk_ref` |
| ratio | out | 4 | divide ratio, 5 to 10 |
| dither | out | 3 | TDC reference dither, changes on the falling edge of `clk_ref` |
| gate | out | 1 | clkbuf output gate |
| lock | out | 1 | locked at the requested point |
| cal_fail | out | 1 | a calibration can't succeed and the controller is parked |
| tdc_en | out | 1 | TDC enable, high only in the TDC calibration and from the hold before a release through lock |

Every output is a flop or a fixed mux of flops, and all of them are known while `rst_n` is low. In reset the controller holds `bias_en`, `dco_en`, `dco_byp`, `div_run`, `gate`, `lock`, `cal_fail` and `tdc_en` low, coarse 16, fine 128 and N = 10.

A point is numbered 0 to 5 for N = 5 to 10 (0.5 to 1.0 GHz). The reset point is 5 (N = 10, 1.0 GHz).

## Cold start

After reset the sequencer goes straight through the steps below toward the requested point. Writing a point into the control register during the bias wait changes the target of the cold start. The cycle counts are the sequencer's state changes in the first cold start of the Icarus sequence bench (`tb_whelk_ctrl` run with `+states`, behavioural DCO with 35 MHz bands and 0.28 MHz a fine code, RTL only), counted from the release of `rst_n`.

| step | what happens | cycles | ends at |
|---|---|---|---|
| bias wait | `bias_en` high, DCO off, `dco_byp` high | 200 | 200 |
| DCO start | `dco_en` high at coarse 16, fine 128, divider held | 16 | 216 |
| band search | divider runs at N, five windows of 128 cycles, the first opened 80 cycles after the start and each other 32 cycles after its band was applied | 839 | 1055 |
| chord | N = 5, windows of 16 + 128 cycles at fine 0 and 255, chord preset divide | 315 | 1370 |
| TDC calibration | coarse two bands off and settled, fine 128, weighted words from a start word to a closed return after 600 words, the 1024-cycle edge window, r and spacing divides | 1127 | 2497 |
| band choice | band from the chord preset, step centre set | 1 | 2498 |
| gain step | N = 5, band settled, windows of 16 + 512 cycles at the step's two codes, preset divide | 1100 | 3598 |
| normalization | codes set with the divider held, Kp and Ki computed | 44 | 3642 |
| release | filter loaded with the preset and the gear shift, divider released on a rising edge | 4 | 3646 |
| acquisition and lock count | filter runs on fresh words, 64 good cycles flag lock | 87 | 3733 |
| lock | `lock` and `gate` rise together | | |

The specification allows 40 µs (4000 cycles) to the lock flag. Up to the release the cold start takes 3646 cycles whatever the DCO, apart from a few cycles at the end of the TDC calibration, which ends with its edge window unless it moved its fine code late in the run. The plan gives acquisition 3 µs and the lock count 0.64 µs, which brings a cold start to about 4010 cycles (40.1 µs), so the plan's acquisition budget no longer fits with any margin. The logic bench's cold starts on the tt file flag lock after 37.1 to 37.4 µs (`whelk_logic tests/cases/logic_tt.txt`, band_edge_target and count_threshold_target). The bench's ideal plant pulls in quickly, so its 3731 cycles say nothing about acquisition on silicon. The model's cold-start row is the real figure: 37.8, 37.5 and 38.2 µs at tt, ss and ff on the schematic's fine curves, at most 38.6 µs at N = 5 with the die up to 10 K off the corner, and at most 38.8 µs over the die sweep of every point (`model` bench, CI run of commit 1eab195).

## Coarse-filter bypass

The DCO passes its offset and coarse starving current through a low-pass filter, which takes microseconds to follow a new band on its own. A switch across the filter closes while `dco_byp` is high, so a band change settles within a few reference cycles. `coarse_bypass` registers the coarse code and `dco_en` once more after the sequencer, so it knows a change one cycle ahead and raises `dco_byp` on the very edge that applies the new band to the DCO. After a band change the strobe lasts BYPASS_CYCLES = 16 cycles (160 ns). A change during a strobe starts it again. It is low in reset, and it falls with `dco_en`, so it is low in standby.

A start is slower. The DCO pulls its coarse filter to the rails while `en` is low, and at the enable the coarse diodes must slew the filter capacitors at the band's own DAC current, which at the lowest bands takes about 600 ns (the DCO notes, section Restart, give the runs). So the strobe rises on the edge at which `dco_en` rises (cold start, wake, restore) and lasts ENABLE_BYPASS_CYCLES = 64 cycles (640 ns). A band change inside a start's wait does not shorten it. The same pin also bypasses the filter of the DCO's fine reference. That reference runs whenever the bias does and keeps its charge in standby, but at a cold start it must charge once as the bias comes up. The strobe is therefore high through the bias wait and while the sequencer is parked in restore, with the DCO off.

A move's table load gets the start's 64-cycle strobe as well, although the DCO keeps running. The load can step the band by eight bands or more (band 8 to band 0 for a move from N = 10 to N = 5), and the part of the step that the strobe leaves grows with it. With the ss constant of 43.4 ns, 16 cycles leave 2.5 % of such a step (12.5 MHz), which the filter then lets go with its 11.6 µs constant. The loop follows that tail as a frequency ramp and lags it by 4 to 5 TDC steps, outside the lock window of ±2 steps, so the move timed out (failure note "A move's band step left a coarse-filter tail"). After 64 cycles the tail is below 1 kHz at every fitted constant. The strobe lengthens a move's relock by 0.48 µs.

Every count or decision on a new band waits COARSE_SETTLE_CYCLES = 32 cycles from the edge that applied it, and ENABLE_SETTLE_CYCLES = 80 cycles from a start, the strobe included. Both waits end 16 cycles after their strobe, which covers the small step that the DCO makes when the bypass opens. The DCO must be within 1% of its codes' frequency by the end of the start strobe, because the filter holds what is left once the bypass opens. That is the `dco` bench's own row on `enable_settle_ns` (at most 640 ns at the code near 1.0 GHz). `coarse_bypass` gives a `settled` flag, low from the cycle in which a change is pending until 32 or 80 edges after it. The flag holds the band search and gain calibration windows (`edge_window` waits for it after its own settling count), the TDC calibration's settling, band tracking's count and the release of the divider at the end of a move, wake or restore. For example, a wake applies the stored band and raises `dco_en` one edge after the table read, `dco_byp` is high for the next 64 cycles, and the divider is released on the 80th edge after the restart. Where a step already waited longer (the normalization after the TDC calibration), nothing is added.

### Band tracking in lock

A band-tracking step in lock is the one band change that gets no strobe. We take it quietly because the strobe can't settle the band fast enough for the loop. The strobed step at tt is S-shaped and takes about 100 ns from 10 to 90 %, so for that long the DCO sits most of a band (35 MHz) away from where the integrator shift has put it, and the loop loses lock (failure note "Band tracking in lock loses lock behind the coarse filter"). Holding lock that way would need a bypass of about 2 ns, which the filter's diodes can't give.

Without the strobe, the new coarse current reaches the ring through the 1 MΩ filter, and the band moves to first order with the filter's slow constant. On the split DCO `whelk_measure coarse-tau` fits 9.9, 11.6 and 11.65 µs at tt, ss and ff to the dco bench's one-band step. `track_shift` moves the integrator along a matching first-order path, 1/1024 of the shift still due each cycle, which is a constant of 10.2 µs, near the geometric mean of the three. The fine and coarse contributions then drift apart by at most 0.012 of a band a microsecond (0.6 MHz/µs for a 52 MHz band), which the loop follows as it would a temperature drift. For example, a step up from fine 225 in `tb_bypass` (plant at 12.7 µs) holds lock with no strobe while the fine code glides to about 100.

The glide first had a constant of 16.4 µs, set between the 12.7 and 20.4 µs that the earlier DCO gave at tt and ss. Behind the split DCO's faster filter and wider bands the mismatch was 1.5 times larger in MHz, and the logic bench's budget ramp behind a 4 µs filter lost lock at its second band step, with the TDC saturated for 4 cycles (failure note "The integrator glide was tuned to the earlier DCO's filter").

This departs from the rule that every band change is strobed and waited for, in three ways:

| case | rule | reason |
|---|---|---|
| tracking step in lock | no strobe, `settled` stays high | the band must move slowly for the loop to follow it |
| next tracking decision after a quiet step | held while 4 codes or more of the shift are still due (3525 cycles for a spacing of 125), instead of 32 cycles | the fine code comes back inside the window only as the band settles, and a decision inside the glide would step twice |
| lock ends on a band that a quiet step set, however long ago | the strobe rises on the next edge, with the 32-cycle wait | the search, fill or recalibration that follows must count on a settled band, and may start from the same band, which would raise no strobe of its own. `coarse_bypass` does not time the filter, so it treats the band as drifting until a strobe |

In acquisition a tracking step is strobed, because a wake or move from codes near a window edge needs its band step within the 5 µs relock time. The integrator would take the whole spacing at once while the band settles behind the strobe, which leaves nanoseconds of phase error, so the sequencer holds the divider instead. It goes back to HOLD, reloads the filter at the integrator shifted by the spacing, with the gear shift, and releases the divider once the band has settled, 80 cycles after the change. Held steps therefore come 101 cycles apart at N = 5 (`tb_bypass`). The 500-cycle time-out counts from the first release on, through the re-releases and their holds. The time-out is checked before a tracking step, and it also ends a hold (failure note "A tracking step in acquisition put off the 5 µs time-out"). In `tb_whelk_ctrl` a wake 6 % away locks after two re-releases, 328 cycles after its release, and a wake 17.5 % away searches 501 cycles after its release, 174 of them held. A search after a loss of lock that follows a quiet step starts behind the strobe at the end of lock.

Because the coarse code leaves `coarse_bypass` one cycle after the sequencer sets it, `track_shift` starts the integrator shift one cycle after the step too, so the fine and coarse codes move together. The table's write-back takes the applied coarse code for the same reason, and with it the integrator plus the shift still due, which is where the integrator will sit once the band has settled. A wake from that entry is strobed, so it finds the band settled.

## Calibrations

All counts come from `edge_counter`. A binary counter runs on the divided clock and is registered as Gray code. Two reference flops take it over, and it is turned back into binary. The divided clock can run three times faster than the reference (300 MHz at N = 5 and 1.5 GHz), so the count can move by several steps between samples. Each divided edge changes one bit only, and the edges are nanoseconds apart, so every sample catches a valid code. A window count is the difference of two samples taken a fixed number of cycles apart, modulo 4096, and is right to one count.

### Band search

At fine 128 and the target N, a band runs at the target when its divided clock matches the reference, which is 128 edges in a 128-cycle window. The search keeps a band that counts at most 128, so it returns the highest band at or below the target (or band 0). The binary mode tries 16, then sets or clears each lower bit, five windows in all. The linear mode starts from the live band and steps by one. It is used when the codes have only drifted, and takes two windows when the live band is still right.

A one-sided search leaves the target up to a whole band above fine 128, so the band search alone does not choose the final codes. The gain calibration does.

### Gain calibration

The DCO's fine gain is not constant. On the split DCO it falls about threefold across the fine range (1.1 MHz a code near fine 0 to 0.36 near fine 255 in band 8 at tt), so the loop's gain must be measured near the code where the loop will lock. `gain_cal` does this in two passes, both at N = 5.

The chord counts the divided edges over 128 cycles at fine 0 and at fine 255 of the searched band. Each count is multiplied by four into 512-cycle units (n0 and n255), so one count of the chord is four of these units. With D = n255 - n0, the chord preset

chord preset = (512·N - 5·n0)·255 / (5·D), rounded

is the code that would hit the target if the gain were constant. Its only uses are the band choice and the TDC calibration's band spacing, so the short windows are enough. A D of zero or less (a dead or reversed fine DAC) gives no preset and raises `cal_fail` at once.

After the band choice, the step is counted in the chosen band around the moved chord preset. Its lower code is step_low = clamp(centre - 32, 0, 191), and the divided edges are counted over 512 cycles at step_low (n_low) and at step_low + 64 (n_high). One count is about 1 MHz at the DCO, which is 1.5 to 5 % of the step. The gain is

c = (n_high - n_low)·512

in UQ1.15, divided edges per fine code at N = 5 over 512 cycles, so no divider is needed. It saturates at 65535. The design gain of 0.28 MHz a code is 0.2867 counts a code, or c = 9395. The preset is interpolated from the step's own ends,

preset = step_low + (512·N - 5·n_low)·64 / (5·(n_high - n_low)), rounded

and it may lie outside 0 to 255 when the step sits at an end of the range. A spread of zero or less again gives no result and `cal_fail`.

For example, with the behavioural plant of `tb_gain_cal` at N = 10 (n0 = 1000 and n255 = 1072), the chord preset is 85. The step then runs from 53 to 117, where it counts 1014 and 1033, so c = 19·512 = 9728 and the preset is 53 + 34 = 87. On a bowed law fitted to the band 8 sweep, with 1.0 GHz at fine 190, the chord's mean gain is 44 % above the local gain there and its preset reads 211. The step from 179 gives a gain 1.9 % below the local one and a preset of 190.

Because the chord reads high wherever the gain falls along the range, the step is centred above the code it measures. With the bowed law in the middle of the range (target near fine 100), the step sits about 38 codes high and its c reads about 14 % below the local gain (a hand calculation on the same law, not a bench run), while near the top of the range it is within a few percent.

### TDC calibration and band spacing

The DCO is put two bands above the searched one (two below when the search ended above band 29) at fine 128, so the divided edge slips through its own period at a constant rate, and each reference edge samples its phase. The TDC reads in range (k < 16) over a window of 32 steps. Each word in range is weighted by 8 for k up to 8 and by 16 - k above, so the weights over the window add up to 200 steps of the divided period, and the weighted sum over D divided edges is 200·D·step/Tref:

r = hits·2^17 / (25·D) (UQ0.20, hits the weighted sum)

The weights spread each edge of the window over eight codes. A constant slip fills the period evenly, but a set of phases that does not close leaves a lane near an edge counted in full or not at all, and the taper takes part of that out. The weighted sum measures the mean of the code edges 9 to 16, where an unweighted count measures edge 16 alone.

The codes are ordered across the sign flip (k on one side, -(k+1) on the other). Counting starts at a word with k up to 11 and stops at the first word after 600 whose code is within two of the start's, so the count covers a closed set of phases. For example a 30 ps step at an 8.2 % offset gives a weighted sum of 426 over 656 words with 710 divided edges, r = 3146.

A slip near a fraction p/q of the divided period puts the phases on q lanes that move by less than one lane spacing over the run, and the window, a tenth of the period, holds one lane or none (failure note "tdc_cal: slips near simple fractions of the divided period"). The run sees this as a first word within three codes of the start's, q words in (q < 64), that comes back within four codes at 2q, or as 64 cycles without a start word or 128 without a word in range. The tolerances cover the wander of the slip under the DCO's noise over a few tens of words. It then moves the fine code and starts again:

move = 870·N / (D_chord·q) quarter codes (q = 1 for a quiet stretch, 1 to 64 quarter codes)

D_chord is the chord's spread over 255 codes in 512-cycle counts at N = 5, so the slip moves by 1/(120·q) and the q lanes sweep the period in about 120 words. The quarter codes reach the DCO through a first-order sigma-delta, which moves the phase by under one TDC step. Up to three moves for lanes and five for quiet stretches are made. A return a whole number of first returns in, which may be the lanes coming round, does not close the count. Once 1040 cycles have passed since the settling, the run ends at the last closed return after 200 words, or with the words so far, so it mostly ends with the 1024-cycle edge window below. If no start word comes within 256 cycles after the moves, or the divider gave no edge, r is 0 and the normalization fails.

Dividing by the words instead of D reads the step high by the offset, 7 to 13 % at tt, because the DCO runs faster than the target during the run (failure note "TDC step calibration read high in the loop model").

The unit bench runs a divided clock with its own period, ten start phases at each of four offsets (5 %, 7.3 %, 10 % and -12.1 %, the fine code moving the offset by 0.4 % a code). It gives an rms error in r of 0.5 % at 20 ps, 0.4 % at 30 ps and 0.3 % at 40 ps, with a worst single run of 1.2 % at 20 ps, against the plan's ±6 % budget for the TDC step. The logic bench's sweep (`tests/rtl/tb_tdc_lanes.sv`) puts the slip at 1/q + d for q = 3 to 10 above and 5 to 10 below the target, d within ±0.002 in steps of 0.0001, at 20, 28.3 and 40 ps: of its 1722 runs none is more than 3.4 % off (rms 0.75 %) and none takes more than 1127 cycles. The model's die sweep, model calibration runs and their figures at the three corners are in the model notes.

The same run counts divided edges over 1024 cycles at N, which in gain-calibration units is m·N/10. With the fine gain known, this gives the band spacing in fine codes, used by band tracking, the band choice and the table's re-centring:

spacing = (255·(m·N - 10·n0) - 10·F·D) / (20·D) (two bands up, sign of the first term reversed two bands down)

The spacing comes from this run because the gain calibration alone measures one band only. It uses the chord counts, so n0 and D carry the chord's resolution of four counts each. F is the mean fine code over the edge window, its sum over the 1024 cycles divided by 1024, which is 128 unless the run moved its fine code. For example m = 1108 at N = 10 with n0 = 1000, D = 73 and F = 128 gives 124.6, rounded to 125 codes. In `tb_whelk_ctrl` the chord's D reads 68 against the plant's 73.1, and the spacing 135 against 125.

### Band choice

The band is chosen from the chord preset. It moves one band down, with the spacing added to the preset, when the preset lies below 128 - spacing/2, and one band up, with the spacing taken off, when it lies above 128 + spacing/2. In both cases the moved preset lands nearer the middle of the fine range. A preset outside 0 to 255 is also moved when the moved one falls inside. At band 0 or 31 the preset is not moved past the end, and it is not moved when the moved preset would fall outside 0 to 255. The step is then counted in the chosen band, and a step preset still outside 0 to 255 means that no band brackets the target (`band_fail`). For example a chord preset of 217 in band 17 with a spacing of 125 lies above 190, so it becomes 92 in band 18.

The rule keeps the lock code as far from the tracking window's edges as the bands allow. The chord reads high wherever the fine gain falls along the range, and a window of 64 to 192 put codes near 192 at the very bottom of the next band.

The second condition matters when the fine range is narrower than the band spacing, so the bands do not overlap. At 0.6 times the design fine gain the logic bench's DCO has a fine range of 42.6 MHz against a spacing of 80 MHz at band 0. The target of N = 5 sits at fine 210 of band 0, and band 1 can't reach it at all. Moving the preset up by the spacing took it far below 0, and the cold start ended in `cal_fail`. At N = 10 the band choice moved a preset of 348 in band 7 to the bottom of band 8 (995.9 to 1037.7 MHz at this gain), the only band that holds 1.0 GHz. Band tracking then stepped back to band 7, whose top is 983.8 MHz, so lock was never flagged. Band tracking follows the same rule: a fine code outside the tracking window counts toward a step only when the shifted code stays inside 0 to 255 (failure note "Band choice and tracking left a band that held the target").

### Normalization and release

`gain_norm` turns r and c into Kp and Ki for N, and raises its own failure when either is outside its window:

| result | design value | accepted | reason |
|---|---|---|---|
| r | 3146 (30 ps) | 1573 to 6292 (15 to 60 ps) | the TDC bench measures 20.3 to 38.9 ps over the corners |
| c | 9395 (0.28 MHz a code) | 2684 to 63753 (0.08 to 1.9 MHz a code) | the local fine gain spans 1.43 MHz a code at the bottom of band 0 at ff to 0.13 at the top of the highest bands at ss (`dco` bench points of the schematic), and mismatch moves a point's gain by 0.86 to 1.14 times (ten samples at tt) |

With mismatch on top, the c window leaves about 1.4 times below the lowest gain and 1.15 times above the highest. A dead fine DAC (a spread of 0 to 5 counts) and a saturated count (125 counts or more over the step) both stay outside. The design values only set Kp0 and Ki0. At the window's ends Kp and Ki reach 14 and 0.074 times their design values (with r and N at their ends too), well inside their 20 bits. With the design-gains bit set in the control register it is given the design r and c instead, which gives the uncalibrated loop for comparison. During the normalization the DCO already sits at the chosen codes with the divider held. The filter is then loaded with the preset and the gear shift, and four cycles later the divider is released on a rising edge of the reference.

The filter is enabled only after the divided-edge count has moved since the release. Until the divider's first edge the TDC flops are not clocked and hold an old word, and that word must never reach the filter. Because the count takes two flops to cross, the first two fresh words are also skipped. Lock detection and band tracking run from the release on.

`tdc_en` rises one cycle after the sequencer enters the hold, so the TDC runs for at least four reference cycles before the divider's first edge, and it falls one cycle after the loop stops. The TDC calibration raises it too, and its settling wait covers the first words. Outside these steps the TDC's `ref` input is blocked and nothing in it switches.

Lock is flagged after 64 consecutive cycles whose dither-corrected error lies within ±2 steps, each with a fresh divided edge and the integrator off its rails. The error is the one `pi_filter` decodes, in eighth steps with the dither added back, so a mid-rise code of k with dither code d reads (k + 1/2) + d/8 steps on the late side. Without dither this is k ≤ 1. With the dither on, a steady error of ±1.5 steps reads inside for every dither code and locks, and ±2.5 steps never does. A rule on the raw count (k ≤ 2) accepted a steady error of up to about 3.9 steps, because the dither pulls the count down by up to one step.

## Moves, standby and wake

| sequence | what happens |
|---|---|
| move (control register point changed in lock) | Gate and lock drop at once, the filter freezes and the live codes are written back. After 4 cycles the divider is held and the new point's entry is read. Its coarse code, integrator, Kp, Ki and ratio are loaded, the filter starts the gear shift, and the divider is released once the new band has settled. A table load gets the start's strobe of 64 cycles and is released 80 cycles after it was applied (4 cycles later when the band is the same). A point with no entry is calibrated from the band search on. |
| standby entry (`standby` high) | Taken in every state. The gate closes first, the filter freezes and the live codes are written back when in lock. After the 4-cycle drain the DCO, the divider and the TDC stop, and then the controller clock is gated off. Bias, codes and table are kept. |
| wake (`standby` low) | The clock comes back, the live point's entry is read and the DCO starts at its codes with the bypass strobe. The divider is released on the 80th rising edge after the restart, and acquisition follows. |
| restore (reset released with `standby` high) | The bias is enabled and the sequencer parks in restore with its clock running and the DCO off. The saved calibration results and table entries are written over the register port, and the standby request falls. The requested point's entry is then read as in a wake, and the divider is released 80 cycles after the DCO starts. Without a valid entry at that point a cold start follows, beginning with the whole bias wait. |
| table fill (fill command in lock) | Gate and lock drop and the live codes are written back. Each other point in turn is calibrated from the band search on, and its entry is written when it locks. A move back to the requested point ends the fill. |
| loss of lock (`lock_detect` drops it in lock) | The gate closes, and a linear search from the live band, the chord, the band choice, the gain step, the normalization and a release follow. The TDC step and the spacing are kept. |
| no lock within 500 cycles of a release | The same new search. The third time-out in a row raises `cal_fail`. A loss of lock counts as one, and every drain (move, fill or standby) clears the count, so a new point starts with none. |
| recalibrate command | The table and the failures are cleared, and a cold start runs from the bias wait at the requested point. |

A fill command is taken in lock only, and a recalibrate command in lock, in acquisition or in the failure state. At other times both are dropped. A write-back only happens while `lock_detect` has lock, and `dvfs_table` re-centres the codes as it stores them. Every lock after a calibration or restart also writes the entry, so the table always holds the last locked state of each point visited. The entry takes the integrator itself, fraction bits included, so a restart does not carry the last proportional kick.

A system that keeps the table outside the IP uses the restore after power-up, so that the PLL comes up from its last locked codes instead of running the cold start of about 38 µs. The sequence is below. The bias wait is not timed in restore, so the standby request must stay high for at least 2 µs after the reset release, the time the bias and the DCO's fine reference need. A standby request during the bias wait of a cold start also parks the controller in restore.

| step | access |
|---|---|
| 1 | hold `rst_n` low with `standby` high, then release `rst_n` |
| 2 | write R_CAL, C_CAL and SPACING |
| 3 | for each saved point: write TABLE_SELECT, then TABLE_ACC, TABLE_KP_LOW, TABLE_KP_HIGH, TABLE_KI_LOW, TABLE_KI_HIGH, and TABLE_CODES last |
| 4 | write CONTROL with the requested point |
| 5 | drop `standby` once 2 µs have passed since step 1 |

The table registers are read back as they were saved (TABLE_CODES with its valid bit, TABLE_ACC, the Kp and Ki halves), so a save is the same list of reads. The writes of step 3 stage the fraction, Kp and Ki, and the TABLE_CODES write stores the whole entry at the selected point and marks it valid. The entry goes through the table's write-back port, so an integrator outside 64 to 192 is re-centred with the restored spacing. The four low fraction bits of the integrator are not saved (1/65536 of a code). In `tb_restore` the release comes 87 reference cycles after the standby request falls, and in the loop bench the controller comes up this way and releases the divider on reference edge 97. The logic bench and `tb_restore` check the sequence.

The standby request passes two always-on flops. The sequencer takes it in every state and goes through the gate drain to sleep. A band search or calibration in progress is dropped (its blocks are sent back to idle by the drain), and the wake starts it again. For example, a standby 20 cycles after a recalibrate command in lock sleeps with the DCO stopped, and the wake runs the cold start from the DCO start, since the bias is still up. A table fill ends at its home point, whose entry was written when the fill began, and a fill or move command still in its drain when the request comes is dropped or taken after the wake. The one exception is the bias wait after reset, where a standby request parks the controller in restore as described above, with the DCO and TDC off and its clock running for the register writes. Once DCO and divider are stopped, the sequencer sets `asleep` and the always-on side drops the clock gate's enable. A wake raises the enable again as soon as the synchronized request falls. The register port is not served while the clock is gated, so a write during standby is lost.

In the sequence benches a move from stored codes locks 159 to 186 cycles after the write, and a wake with the DCO 1% away from the stored frequency (as a 10 °C drift would put it) locks after 160 to 168 cycles. These figures are again from the ideal behavioural plant.

## Calibration failure

The controller raises `cal_fail` and parks when:

| cause | status bit |
|---|---|
| no band brackets the target (preset outside 0 to 255 after the band choice) | band_fail |
| fine DAC dead or reversed (D ≤ 0) | gain_fail |
| r or c outside its window (`gain_norm`) | gain_fail |
| three time-outs in a row without lock | lock_fail |

Parked means DCO on at coarse 0 and fine 0, divider held, gate closed and lock low. Standby and wake still work from there, and only a recalibrate command or a reset leaves it.

## Registers

The port is synchronous to the reference. A write lands at the edge where `reg_valid` and `reg_write` are high. A read loads `reg_rdata` at the edge where `reg_valid` is high and `reg_write` low. Reserved bits read as zero, unused addresses read as zero, and writes to read-only registers are dropped.

| address | name | access | bits |
|---|---|---|---|
| 0x00 | CONTROL | rw | [2:0] requested point (reset 5, a value above 5 is ignored), [3] reference dither enable (reset 1), [4] sigma-delta enable (reset 1), [5] design gains (reset 0), [6] gate open (reset 0), [8] fill command, [9] recalibrate command (both write 1, read 0) |
| 0x01 | STATUS | ro | [0] lock, [1] cal_fail, [2] gate, [3] busy, [4] filling, [5] band_fail, [6] gain_fail, [7] lock_fail, [8] gear shift on, [11:9] live point, [15:12] sequencer state |
| 0x02 | CODES | ro | [7:0] fine, [12:8] coarse |
| 0x03 | BAND | ro | [4:0] band of the last search, or of the band choice after it |
| 0x04 | SEARCH_COUNT | ro | [11:0] count of the last search window |
| 0x05 | COUNT_LOW | ro | [11:0] n0, chord count at fine 0 in 512-cycle units |
| 0x06 | COUNT_HIGH | ro | [11:0] n255, chord count at fine 255 in 512-cycle units |
| 0x07 | PRESET | ro | preset from the gain step, signed (the chord preset until the step ends) |
| 0x08 | TDC_HITS | ro | [13:0] weighted sum of the TDC calibration's words |
| 0x09 | TDC_SAMPLES | ro | [10:0] words counted |
| 0x0A | R_CAL | ro, rw in restore | r, UQ0.20 |
| 0x0B | C_CAL | ro, rw in restore | c, UQ1.15 |
| 0x0C | SPACING | ro, rw in restore | [8:0] band spacing in fine codes, written to every point |
| 0x0D, 0x0E | KP_LOW, KP_HIGH | ro | live Kp [15:0] and [19:16], UQ4.16 |
| 0x0F, 0x10 | KI_LOW, KI_HIGH | ro | live Ki [15:0] and [19:16], UQ0.20 |
| 0x11 | TABLE_SELECT | rw | [2:0] point shown by the table registers |
| 0x12 | TABLE_CODES | ro, rw in restore | [15] valid, [12:8] coarse, [7:0] integrator integer part. A write in restore stores the entry at the selected point. |
| 0x13 | TABLE_ACC | ro, rw in restore | integrator fraction [19:4] |
| 0x14, 0x15 | TABLE_KP_LOW, TABLE_KP_HIGH | ro, rw in restore | stored Kp |
| 0x16, 0x17 | TABLE_KI_LOW, TABLE_KI_HIGH | ro, rw in restore | stored Ki |
| 0x18 | STEP_CODE | ro | [7:0] step_low, lower code of the gain step |
| 0x19 | STEP_LOW | ro | [11:0] n_low, count at step_low |
| 0x1A | STEP_HIGH | ro | [11:0] n_high, count at step_low + 64 |

In restore means in the bias wait or parked in restore. At any other time a write to these registers is dropped, and a write to TABLE_ACC, TABLE_KP_* or TABLE_KI_* only stages its field until the TABLE_CODES write. Reads always show the selected entry, not the staged fields.

With the gate-open bit set, the output gate opens at every release and stays open through acquisition, so the clock runs before lock is flagged. It is meant for bring-up and for the loop bench's ten-cycle transistor run, which is too short for the 64-cycle lock count. A table fill keeps the gate closed whatever the bit.

The sequencer state codes are, in order from 0: bias wait, DCO start, calibration start, band search, gain calibration, TDC calibration, normalize, normalization wait, hold, acquisition, lock, leave, sleep, table read, fail and restore. Gain calibration and normalize each come twice in a cold start, for the chord and for the step. Restore does not count as busy. The table registers show the selected point except while the sequencer reads the table during a move or wake.

## Step lengths

| name | value | reason |
|---|---|---|
| BIAS_CYCLES | 200 | the bias settles in 1 µs, and the DCO's fine reference, charged through the bypass, within 1.9 µs at ss and -40 °C |
| DCO_START_CYCLES | 16 | the divider stays held for the DCO's first cycles after its enable |
| BYPASS_CYCLES | 16 | the strobe that closes the bypass of the DCO's coarse filter |
| COARSE_SETTLE_CYCLES | 32 | a new band, strobe included, before any count or release on it |
| ENABLE_BYPASS_CYCLES | 64 | the strobe after a start, which recharges the coarse filter of the lowest band |
| ENABLE_SETTLE_CYCLES | 80 | a start, strobe included, before any count or release on it |
| glide of a quiet step | 1/1024 of the shift due a cycle (1024 cycles) | the integrator follows a tracking step in lock as the filter's slow constant (9.9 to 11.65 µs) moves the band |
| GLIDE_END | 4 codes | band tracking's next decision after a quiet step waits until less is due (3525 cycles for a spacing of 125) |
| band search SETTLE, WINDOW | 8, 128 | crossing latency, then 128 edges at the target |
| gain calibration SETTLE, chord and step WINDOW | 16, 128 and 512 | fine DAC and ratio change, then about 4 MHz a count for the chord and 1 MHz for the step at N = 5 |
| TDC calibration SETTLE | 16 | two-band DAC step |
| FINE_START4 | 512 quarter codes (fine 128) | the run's fine code before any move |
| START_MAX | 11 | a start word away from the window's edges |
| RETURN_CODES, LANE_CODES, STATIC_CODES | 2, 3, 4 | a return that closes the count, the first return, the same lanes at twice its distance |
| MIN_SAMPLES | 600 | the shortest closed count |
| SNAP_SAMPLES, RUN_CYCLES | 200, 1040 | the run ends with the edge window at the last closed count of 200 words or more |
| LANES_MAX | 64 | first returns below it are checked for lanes |
| QUIET_WAIT, QUIET_RUN | 64, 128 | cycles without a start word, or without a word in range, before a move |
| STATIC_NUDGES, QUIET_NUDGES | 3, 5 | moves of each kind in one run |
| NUDGE_SCALE, NUDGE_MAX4 | 870, 64 | a move of 870·N/(D·q) quarter codes sweeps q lanes in about 120 words; at most 16 codes |
| ENTRY_LIMIT | 256 | a TDC that never reads a start word |
| EDGE_WINDOW | 1024 | makes the frequency m·N/10 in gain-calibration counts |
| HOLD_CYCLES | 4 | fine settling with the divider held after a code change, when the band has not changed |
| GATE_DRAIN_CYCLES | 4 | clkbuf's two DCO-clocked flops and latch finish the last pulse |
| RELOCK_LIMIT | 500 | 5 µs of acquisition from a release to a new search, counted across the re-releases of tracking steps and their holds, and checked before a tracking step |
| RETRY_LIMIT | 3 | time-outs in a row before `cal_fail` |

## Tests

`tests/rtl/run.sh NAME` runs one Icarus bench and fails unless it prints `N passed, 0 failed`.

| bench | what it checks |
|---|---|
| band_search | binary search over five laws, a count of exactly 128 kept and 129 refused, both ends, linear search up and down against the binary result, two windows from the right band, five windows of 136 cycles |
| edge_counter | one Gray bit per divided edge, count never ahead and at most three cycles behind, windows of 128, 512 and 1024 cycles within one count at 96, 100 and 300 MHz with edge wander, across the 12-bit wrap, a stopped divider |
| gain_cal | chord counts and chord preset, step counts, c and step preset at N = 5, 7 and 10 (chord preset 85, step 53 to 117, c = 9728 and preset 87 at the design gain), the step clamped at both ends, targets below and above the band, saturated c and presets, a dead or reversed fine DAC in either pass, the wait for ready, cancel in either pass; on a bowed law the step's c within 5 % of the local gain at the lock code, where the chord's is 20 % or more off |
| gain_norm | Kp and Ki against `whelk_loop_design --gains` at every ratio, both edges of the r and c windows on both sides, the widest and narrowest gains, a zero and a saturated result |
| tdc_cal | r within 12% at 20, 30 and 40 ps for offsets of both signs, r within 5% at a 14% offset where the in-range share reads 12% high, 40 runs at each step over start phases and offsets with an rms error under 6%, a mean within 2% and no run over 15%, r doubling with the step, spacing of 125 codes up, down and at N = 5, a negative spacing, a TDC never or always in range, a stopped divider |
| lock_window | `pi_filter`'s decode, the dither and `lock_detect` against a TDC at a steady offset: lock at ±1.5 and +0.2 steps with the dither on and at ±1.9 steps without it, never at ±2.5 and ±2.9 steps with the dither or ±2.1 steps without it |
| regs | reset values, control fields, refused point 6, one-cycle command pulses, every read address up to 0x1A against distinct inputs, writes to result registers dropped, read latency and hold |
| whelk_ctrl | cold start to lock at N = 10 within 4000 cycles with r, c and spacing near the plant's, a move to N = 5 by calibration, a move back and a wake 1% away within 500 cycles without a search, standby order and clock gating, band tracking over a slow drift with lock held and no strobe for 6000 cycles after the quiet step, a loss after a 4.5% step and a search without a TDC calibration, a wake 6% away that locks through tracking steps with the divider held and without a search within 500 cycles of its release, a wake 17.5% away that searches after 500 cycles of acquisition counted across its re-releases, wakes 1% further out from codes stored at fine 216 and 40, a cold start at N = 5, a cold start whose plant is made 20 MHz faster at the release so that tracking steps the band in acquisition, with the divider held, lock within 500 cycles of the first release and no loss after it, cal_fail for a dead fine DAC, a target above the DCO range and a TDC with no in-range code, no unknown output, no gate without lock, no stale word reaching the filter |
| table_fill | fill on command with gate and lock low throughout, all six entries stored inside 64 to 192, relock at N = 10, moves to all six points within 500 cycles without a search |
| coarse_bypass | strobe low in reset and with the DCO off, rising on the edge that enables the DCO or applies a new band, 16 cycles long after a band change and 64 after a start or a table load, restarted by a change inside it, none for an unchanged code, a band change 5 edges into a start ending with the start and one 56 edges in getting its own 16 and 32, dropped with the enable and by a reset, high from the edge after `charge_next` rises until the edge after it falls; `settled` low from the pending change until the 32nd edge, or the 80th after a start; a quiet step in lock with neither strobe nor wait, a quiet request outside lock strobed, the strobe on the edge after lock ends on a drifting band and only once, no second strobe once a strobed change or a restart has settled the drift |
| bypass | `whelk_ctrl` with a coarse filter in the plant (5 ns strobed, 12.7 µs without): the strobe exactly 16 cycles from every strobed change and 64 from every start and table load, high in the cycle after each one of the bias wait or restore, and low otherwise, seen on the cold start, band search steps, the TDC offset, the band choice, tracking steps in acquisition, moves, a wake, a table fill, a restore, a search after a loss and the end of lock on a drifting band; no strobe on a one-band step applied in lock; low in reset and in standby, high through the bias wait and while parked in restore; band search, chord and step windows, TDC calibration counts and releases 32 or more cycles after a strobed change and releases 80 or more after a start or table load; a quiet step over a slow drift with lock held, no strobe and the fine code off its rails for 6000 cycles; standby 5 µs into a glide with the strobe rising as lock ends, the band settled before the DCO stops, the entry at the new band with the integrator within 16 codes of where the glide would leave it, and the wake locking within 5 µs without a search; band tracking counting nothing inside the wait or the glide, stepping exactly 101 cycles apart in acquisition and within -40 to +60 cycles of the glide for the measured spacing in lock when held above its window; the restore released on the 80th edge after the restart; a cold start within 102 cycles of its release; c within 5%, the chord spread within two chord counts of the law and the spacing within 5% of what the law gives at that spread |
| restore | a save after a cold start, writes dropped in lock, a reset held in standby parking in restore with the bias on and the DCO, divider and gate off, every calibration and table register written and read back, the wake from the restored entry released 82 to 90 cycles after the request and locked within 500 cycles without a search, the gate opening at the release with the gate-open bit, a restore without an entry that waits the bias time and cold starts, an entry landing at the selected point only |

Results of `tests/rtl/run.sh all` in Icarus 13 (RTL with the behavioural plant):

| bench | checks | figures |
|---|---|---|
| whelk_ctrl | 106 passed | cold start to lock in 3733 cycles at N = 10 and 3722 at N = 5, r 3152 (plant 3146), c 9728 (plant 9395), spacing 135 (plant 125), move back in 173 cycles, wake 1% away in 169 cycles, and in 183 and 189 cycles from codes stored at fine 215 and 40, search after a loss in 2010 cycles, wake 6% away in 417 cycles with 2 re-releases, wake 17.5% away searching 501 cycles after its release, tracking in acquisition locked 207 cycles after the first release |
| table_fill | 31 passed | fill of five points in 17447 cycles, moves in 158 to 180 cycles |
| band_search, edge_counter, gain_cal, tdc_cal, regs | 55, 12, 49, 26, 75 passed | r rms error 0.5%, 0.4% and 0.3% at 20, 30 and 40 ps, worst 1.2%; bowed law at fine 190: chord 44% above the local gain, step 1.9% below it |
| restore | 35 passed | release 87 cycles after the standby request fell, lock 93 cycles after the release |
| track_shift | 19 passed | hold 3524 cycles, glide over after 12628 |
| coarse_bypass, bypass | 68, 54 passed | with the slow filter: cold start in 3737 cycles, c 9728, spacing 135; 42 band search windows, 18 chord and 18 step windows, 7 TDC runs, 19 releases, 7 tracking steps, 249 cycles of the strobe charging the fine reference; an entry written 5 µs into a glide stored at fine 104, and its wake locked after 166 cycles |

The logic bench (`whelk_logic`, around the loop model) restores the entry and calibration that a cold start at N = 10 saved, wakes from standby at every point, and cold starts. Its tt file lets a strobed band change settle at once and an unstrobed one with the 12.7 µs fitted at tt, and its die ramps, at the tt drift and at the plan's budget drift (five band steps), hold lock with quiet steps. With a coarse filter that takes 10 µs without the strobe and 20 ns with it, and a start as slow as that of the lowest band at ff (typed from a schematic run of the `dco` bench's enable step at coarse 0), its cold starts, fill, moves, wake and die ramp pass, and the same cold start with the strobe kept from the DCO ends in `cal_fail`. With the constants that `whelk_measure coarse-tau` fits to the dco bench's step at tt, ss and ff, the cold starts, wakes, moves after a table fill and die ramps pass. On the plant of a tt model bench run with the schematic's 17-code fine curves and the measured TDC table, `./build/bin/whelk_logic tests/cases/logic_tt.txt` makes 111 checks with no miss, at seeds 0, 1 and 2. filter_slow_4us_budget_drift, whose filter is four times faster than the glide, is the marginal case: on the earlier linear plant it lost lock at seed 0, where the TDC calibration read the 28.1 ps step as 26.3 ps and so set the lowest Kp of six seeds, and its passing seeds reached worst phase errors of 441 to 460 ps against a TDC range of about 450 ps.

The reset test is `benches/logic.sh`, which signoff runs as the `logic` bench. It holds reset with every input known, releases it, runs through the bias wait into the band search with a register read and a standby request, and prints `reset_unknowns` as the number of output bits that were ever x or z. A compile or run failure exits non-zero and prints no figure.

## Synthesis

Yosys 0.69 reads the RTL with `read_slang` and synthesises `whelk_ctrl` with its generic `synth` in about two minutes. The only latch is the clock gate's, and Verilator 5.046 lints the top with `-Wall` without a warning.

| design | generic cells | flops |
|---|---|---|
| whelk_ctrl, flattened | 16925 | 1635 |
| gain_norm alone | 4216 | |
| pi_filter alone | 3738 | |
| tdc_cal alone | 2616 | |

The DVFS table holds 444 of the flops, and the restore added 61, most of them the staged fraction, Kp and Ki. The coarse bypass and the delayed tracking shift added 31 (the run took a minute). The quiet tracking steps added 26 flops and about 1000 cells, most of them the 32-bit shift still due, its share and the write-back sum (the run took 80 s). The rows of single modules come from an earlier run, before `tdc_cal` gained its ready input. The kit has no flop with an enable, so each enabled flop will map to a flop and a multiplexer in the flow.
