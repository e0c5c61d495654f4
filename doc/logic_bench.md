# Logic bench

`whelk_logic` closes the loops of `whelk_ctrl` around the loop model and checks what the controller does with them. It uses the model's own engine, block models and Verilated `whelk_ctrl`, and puts a thin wrapper between the engine and the controller. The wrapper time-stamps every change of the controller's outputs, reads STATUS over the register port at every reference edge that has no other access, and can stop the divider, stick the TDC in saturation as the controller sees them, or keep the bypass strobe from the DCO. Every check prints one line, `PASS name` or `MISS name: reason`, and the run ends with `failures = N` and `checks = M`. What each check measured goes to stderr.

    whelk_logic tests/cases/logic_tt.txt [--only SCENARIO,...] [--seed S] [--plant]

The `logic` bench runs it after the Icarus reset test. A check that can't run is a miss under the name of its scenario, and a run that stops early (a crash, a missing or garbled parameter file) exits non-zero with no counts, so `benches/logic.sh` prints no figure at all.

## How the checks see the controller

STATUS gives the sequencer state, so we count a loss of lock as a step from lock straight into a new search, and a time-out as a step from acquisition into a new search outside a table fill. The wrapper also counts every band search that starts and every evaluation in which `gate` is high while `lock` is low.

The output clock is the DCO while `gate` is high, which ignores the two DCO-clocked flops in clkbuf. Only the reset case follows those flops (`trace_clkbuf`): `gate` passes two flops on the DCO's rising edges, `clk_out` is the ring ANDed with the second, a stopped ring parks high, and both flops clear while `dco_en` is low, as the cell does. The DCO edges are placed at a linear phase between reference edges. The gate moves on reference edges, so we judge the DCO's mean frequency over every reference cycle inside a gate opening (ten DCO periods at 1 GHz) against the ratio requested when the gate opened. The one cycle between a move request and the gate closing therefore does not count against it. The model keeps no record of single DCO edges, so a period error shorter than a reference cycle is averaged.

The controller's clock gate is internal, so we check it by its effect. The controller documents that a register write during standby is lost, so the bench writes TABLE_SELECT before standby, writes a different value in standby, and expects the first value back after the wake.

## Parameters

Every scenario starts from `tests/cases/logic_tt.txt`, which `tests/cases/make_logic_tt.sh` generates from the parameter file that the model bench wrote at tt in a `signoff sim` of this design (schematic block runs). Its DCO is the `dco` bench's 17-code fine curves of the bands in use with a monotone cubic between them (band 0 at 383 to 540 MHz, about 1.07 MHz a code near fine 0 and 0.43 near 255), the metamodel in the other bands, each band's own drift, and its TDC is the `tdc` deck's continuous table. The bench does not read the block runs of its own CI run, because benches share no results (pending row `logic_plant`). The model's own tests keep the provisional `tests/cases/model_tt.txt`. Every scenario runs with the noise sources on and CONTROL as the controller leaves reset (reference dither and fine-code sigma-delta on). Some scenarios change it in code before the run:

| scenario | change to the tt file | why |
|---|---|---|
| stored codes, second temperature ramp | drift 0.1 %/K | the budget for fixed-code drift. At 0.02 %/K the fine code can't be moved from mid-range to 224 inside -40 to 125 °C, and 10 °C moves it by only 7 codes |
| band edge | bands 43.4 MHz apart with 71 MHz of fine range, band 19 ends at 1000.0 MHz at fine 255 | band 20 then counts 129 at fine 128 and is refused, so the search stops in band 19 and the preset lands on its top code. The overlap is 0.39 of the fine range |
| count threshold | bands 33.8 MHz apart with 71 MHz of fine range, band 19 at fine 128 exactly 128/128 or 129/128 of 1000 MHz | the search window counts exactly 128 (kept) or 129 (refused). Kept, the search must end in band 19 with a preset of 122 to 134. Refused, it must end in band 18 with a preset of 216 to 228 (the target 26.2 MHz above fine 128). Both must lock in band 19 |
| TDC step budget | step, both first code edges and eight dither codes at 20 and at 40 ps | the ends of the 20 to 40 ps budget for the TDC step |
| dead fine DAC | every fine code gives the frequency of fine 128 | |
| TDC step outside the window | step and first code edges at 10 and at 90 ps | a third and three times the 30 ps design step |
| fine gain inside the window | fine gain about code 128 set to 0.6 and 2.5 times the design gain of 0.278 MHz a code, at the band that holds the target | the ends of the spread that the earlier DCO showed over corners and points |
| fine gain outside the window | the same at 0.35 and 3.6 times the design gain | just outside the 0.12 to 0.95 MHz a code that the normalization accepts |
| target above range | every frequency scaled so that the top of band 31 is 870 MHz, target 1.0 GHz | |
| target below range | every frequency scaled so that band 0 starts at 740 MHz, target 0.5 GHz | |
| slow coarse filter | coarse settling time constants of 20 ns with `dco_byp` high and 10 µs with it low, and a start table of the lowest band at ff (coarse 0, typed from a schematic run of the `dco` bench's enable step with `byp` held 800 ns, padded with its final value to the plant's number of start points) | a band that takes 10 µs to settle without the strobe, so every count and release must come from the strobe and the wait, and a DCO that runs at a quarter of its codes' frequency for 300 ns after each start. The tt file's DCO settles and starts at once |
| fitted coarse filter | the constants that `whelk_measure coarse-tau` fits to the dco bench's one-band step at tt, ss and ff on the split DCO (39.7, 43.4 and 21.7 ns with the strobe, 9.9, 11.6 and 11.6 µs without). The die ramps keep the slow constant and set the fast one to 0 | the filter of the split DCO at each corner. A ramp in lock never raises the strobe, so the fast constant would only act on the cold start ahead of it |

The plant's clock buffer clears its gate flops while `dco_en` is low in the reset case. The TDC word holds while `tdc_en` is low, as the cell's blocked inputs leave its flops unclocked.

The die ramp runs from -40 to 125 °C in 5 ms of model time (33 K/ms), far faster than a real die warms, so band tracking is tested harder than it will be used. The stored codes are reached by moving the die at 20 K/ms.

## Cases and results

The results column comes from one `signoff sim` of the `logic` bench at tt on the earlier straight-band plant and the controller that took its gain from the chord (model, seed fixed per scenario), with reset held for three cycles so that the dither runs (failure note "Loop model ran with its dither dead"). On the present plant and controller the bench makes 111 checks with no miss and no unknown output in the reset test (`whelk_logic tests/cases/logic_tt.txt`, seeds 0 to 2); the cold starts there flag lock about 3 µs later than the column says, because the gain step adds about 340 cycles before the release, and the column's other figures were not taken again. A relock is within 1% in frequency and 200 ps in phase, timed from the request as the model's relock run times it.

| case | checks | bound | result |
|---|---|---|---|
| cold start at N = 5 to 10 | 6 | lock flag within 40 µs of the reset release, frequency within 1% and phase within 200 ps at the lock flag, one band search, gate never open without lock, a non-zero dither code before the lock flag | all pass. Lock flag at 33.81 to 34.20 µs, frequency within 0.08%, phase within 34 ps |
| table fill on command | 1 | lock drops within 3 cycles of the command, gate closed until lock is back at N = 10 within 400 µs, all six entries valid | pass. The fill took 159.3 µs with no time-out |
| every ordered pair of points after the fill | 30 | lock flag and relock within 5 µs, no loss of lock, no time-out, no band search, lock still up 3 µs after its flag | all pass. Lock flag at 1.68 to 2.39 µs, relock at 0.97 to 1.12 µs, both 0.48 µs later than with a 16-cycle strobe on the table load |
| output clock over the fill and the moves | 1 | one gate opening a lock, and the frequency of every reference cycle with the gate open within 1% of the requested one | pass. 32 openings, 9674 cycles, worst 0.15% off |
| standby and wake at N = 5 to 10 | 6 | gate closed before the DCO stops, no DCO or divided edge in 2 µs of standby, `tdc_en` low throughout, bias kept, a write in standby lost, relock and lock flag within 5 µs of the wake, no loss of lock, no band search | all pass |
| wake and move from codes at the tracking window's ends, die 10 °C further out | 4 | lock flag and relock within 5 µs, no loss of lock, no time-out | all pass. Codes stored at fine 224 and 32 of band 8. Lock flag at 1.74 to 1.96 µs, relock at 1.00 to 1.12 µs, in band 9 and 7 |
| die from -40 to 125 °C in lock, at 0.047 and 0.1 %/K | 2 | lock flag up in every cycle, no loss of lock, frequency within 1% in every cycle | both pass. Band 8 to 7 and 9 to 6, worst frequency error 0.11% |
| divider stopped in lock | 1 | lock and gate drop within 10 reference cycles, then one new search | pass. Lock dropped after 7 cycles |
| target at a band edge, and on a count of exactly 128 or 129 | 2 | as for a cold start, four DCO start phases each. At the edge the search must stop in band 19 with a preset above 192. At the count threshold the band and preset of the Parameters table | both pass. The edge runs preset 255 and lock in band 20. Count 128 keeps band 19 with preset 126, count 129 refuses it |
| cold start at TDC steps of 20 and 40 ps, N = 5 and 10 | 4 | as for a cold start | all pass. Lock flag at 33.90 to 34.29 µs, phase within 25 ps |
| standby requested during the acquisition after a move, during a table fill, and while parked after `cal_fail` | 3 | gate never open after the request, DCO and divider stopped, relock and lock flag within 5 µs of the wake at the point last requested, and a parked controller parked again after the wake | all pass. The fill ends at its home point, and the DCO stopped 0.07 µs after the request |
| standby 20 cycles after a recalibrate command in lock, and inside the band search, the gain calibration and the TDC calibration of a cold start, N = 10 | 4 | DCO, divider and `tdc_en` low within 100 cycles, the sequencer through the gate drain into sleep, no DCO or divided edge and `tdc_en` low over 1000 cycles of standby, gate never open, bias kept, a write in standby lost, and after the wake a cold start with one band search to lock within 40 µs, as for a cold start | all pass. 0 DCO edges in 1000 cycles (10,007 under the old standby rule), lock flag 31.93 to 32.07 µs after the wake |
| reset held for 20 cycles while locked at N = 10 with the gate open | 2 | gate, DCO and lock low in reset, the cold start after the release as for a cold start, and through the plant's clock buffer no stuck `clk_out` and no `clk_out` edge between the reset and the next gate opening. The same run through a buffer without the clear must stick or pass a pulse | both pass. Lock flag 33.91 µs after the release. Without the clear `clk_out` sticks high through reset and passes 2 edges at the restart |
| move during the acquisition after a loss of lock, TDC held saturated through two time-outs at the new point (N = 7) | 1 | no `cal_fail`, lock at N = 7 once the TDC is let go, as for a cold start at the lock flag | pass. Under the old rule the second time-out raised `cal_fail` |
| cold start at fine gains of 0.6 and 2.5 times design, N = 5 and 10 | 4 | as for a cold start | all pass. At 2.5 times the lock flag came at 33.96 and 34.19 µs. At 0.6 times the fine range is 42.6 MHz, less than this DCO's band spacing (52 MHz near 1.0 GHz, 80 MHz at band 0), so the bands do not overlap. N = 5 locks at preset 210 of band 0 (35.01 µs) and N = 10 in band 8 (33.92 µs), because the band choice and band tracking keep a band whose neighbour can't be reached. Before that change N = 5 ended in `cal_fail` and N = 10 flagged no lock |
| dead fine DAC, TDC never in range, target above and below the DCO range, TDC step outside 0.5 to 2 times design, fine gain outside its window | 8 | `cal_fail` within 60 µs, no lock flag, gate never open, divider still held 10 µs later | all pass. At 0.35 times the design gain the band choice fails first (band_fail), at 3.6 times the normalization (gain_fail) |
| restore after a reset held in standby, with and without a saved entry | 2 | with the entry saved by a cold start at N = 10, lock flag within 5 µs of the wake and no band search. Without one, a cold start that waits the bias time | both pass. Lock flag 1.82 µs after the wake, within 1% and 200 ps after 0.98 µs. Without an entry the DCO started 2.07 µs after the wake |
| slow coarse filter: cold start at N = 5 and 10, table fill, moves to N = 5 and back, wake, strobe timing, the die ramp at 1.0 GHz, and a cold start with the strobe kept from the DCO | 9 | as before this change (strobe on every applied band change and start, 64 cycles on a start or a move's table load and 16 on any other change, none on a quiet step in lock, the cold start without the strobe must miss) | all pass. Without the strobe the cold start ended in `cal_fail` |
| fitted coarse filter at tt, ss and ff: cold start at N = 10, wake, a table fill and moves to N = 5 and back, and the die ramp at 0.047 and 0.1 %/K; the ramp at 0.1 %/K behind slow constants of 4 and 40 µs | 20 | as for a cold start, a relock and the slow filter's ramp | all pass. Moves lock within 1.73 to 1.99 µs and relock within 0.98 to 1.12 µs. The ramps behind the fitted constants step the band once or three times, with the worst cycle 0.11 to 0.12% off and the phase error 6 ps rms and 28 to 69 ps at worst. Behind 4 µs the budget ramp holds with 416 ps at worst, near the TDC's end of 16 steps, and behind 40 µs with 208 ps |

The window on the TDC step judges the step that code density measured, not the true one. A first version of the case put the step at 14 ps, just under half the design step. With one seed the calibration read it as 16 ps, inside the window, and the controller locked with the gains of the step it had measured. That is the intended behaviour, so the case now sits at 10 and 90 ps, where the calibration error (at most 3.4 % over the sweep of slips below, 20.8 % at worst at 20 ps when the case was written) can't bring the reading inside.

`--seed S` adds S to the noise seed of every scenario. With S from 1 to 10 the bench gave no miss on the earlier plant. On the plant of the low-noise DCO only the fitted-filter scenario was run with S from 1 to 5, with no miss and the 4 µs ramp at 416 to 452 ps at worst.

Between the reset test and the self-checking bench, `benches/logic.sh` runs `tests/rtl/tb_tdc_lanes.sv` in Icarus: `tdc_cal` on a phase plant whose band two away slips by 1/q + d of the divided period a reference cycle, for q = 3 to 10 above the target and 5 to 10 below it, d from -0.002 to +0.002 in steps of 0.0001, at TDC steps of 20, 28.3 and 40 ps, each of the 1722 runs from its own start phase. It prints every run more than 6 % off and the `tdc_lanes_*` figures (largest and rms r error, misses, runs without an r, longest run), which the `tdc_cal_lanes` rows judge against the plan's 6 % for the TDC step. On the calibration before the failure note "tdc_cal: slips near simple fractions of the divided period" the sweep gave 404 runs more than 6 % off and 44 without an r, the worst 213 % off; now none is more than 3.4 % off (rms 0.75 %) and every run ends within 1127 cycles. The sweep takes about 30 s of CPU.

With `tests/faults/gate_open_during_fill.patch` applied to a copy of the tree, the same bench gives `failures = 3` (`table_fill`, `clk_out_frequency` and `slow_filter_fill` see the gate open during a fill), so the `logic_bench` row catches the planted fault. The `logic` bench with its reset test and the sweep printed `cpu_minutes = 0.77` at its end in a run on this machine (0.35 before the sweep).

With the tt file the model starts the DCO at its codes the moment it is enabled. On transistors a start takes about 300 ns at the code near 1.0 GHz and twice that at the lowest bands (DCO notes, section Restart), inside the 800 ns that the controller waits before the release. The slow-filter cases run with the lowest band's start.

## Tests

| test | what it checks |
|---|---|
| `test_logic_measure` | gate windows from output changes, the output clock at 1 GHz judged at N = 10 (exact) and N = 5 (twice), 0.5 GHz at N = 10 (half), a frequency switch one cycle inside and outside a window, a 2% cycle found before and after a 1% one, frequency and phase at an edge, a relock settled by phase and by frequency, and garbled inputs. STATUS decode |
| `whelk_logic_reports_planted_miss` | with `--plant` every cold start is judged at one ratio too high, and each of the six must miss with the run still ending in `failures = 6` |
| `whelk_logic_short` | the divider and `cal_fail` scenarios pass |
| `test_logic_measure`, clock buffer | `trace_clkbuf` passes DCO edges two after the gate opens and two after it closes, sticks high without the clear when the ring stops with the gate set and passes two edges at the restart, passes none with the clear, and refuses an empty or unordered record |
| `whelk_logic_rejects_*` | an unknown scenario, a garbled seed, a missing and a garbled parameter file stop the run with no counts |
