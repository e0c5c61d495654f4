# Loop filter

The loop filter sets the fine DCO code from the TDC word once every reference cycle. It is a proportional-integral filter whose gains are normalized on chip from the measured TDC step and DCO gain, so the closed loop keeps a 2 MHz bandwidth over the divide ratios and corners. The filter itself is `pi_filter`, with `gain_norm` for the gains and `lock_detect` for the lock flag. Around it, `dither` drives the TDC's reference dither, `band_track` moves the coarse band when the fine code drifts toward a rail, and `dvfs_table` keeps the loop state of the six DVFS points. All are clocked by the buffered 100 MHz reference with an asynchronous active-low reset.

## Loop model

We work in half TDC steps. The TDC samples the phase error on the rising edge of ref, the filter captures the word on the falling edge, and the new code drives the DCO from the next rising edge. A code deviation u that runs for one reference period moves the divided edge by G half steps, with

G = 2·T·Kdco / (f_out·step) = 10·c / (512·N·r)

where T is the reference period, Kdco the fine gain at the DCO output (Hz per code), f_out = N·fref, r = step/T and c the divided-clock count per fine code at N = 5 over 512 cycles. The filter forms acc[n] = acc[n-1] + Ki·e[n] and u[n] = acc[n] + Kp·e[n], and the phase error obeys e[n+1] = e[n] - G·u[n-1]. With α = Kp·G and β = Ki·G the open loop is

L(z) = (α + β·z/(z-1)) · z⁻¹ / (z-1).

We take α = 2ζw and β = w² as in the continuous loop and tune w until the exact z-domain closed loop L/(1+L), evaluated on the unit circle, has its -3 dB point at 2 MHz. At ζ = 1.3 this gives α = 0.09294 and β = 0.0012779. Damping 1 would meet the bandwidth too but peaks 1.37 dB nominal and 1.60 dB at -20% gain, which leaves no margin on the 1.5 dB limit.

`whelk_loop_design` (built from model/loop) does this design and prints the constants. Run with the quantized gains that the logic holds, this model of the linear loop gives:

| loop gain factor | -3 dB bandwidth (MHz) | peaking (dB) |
|---|---|---|
| 0.8 | 1.589 | 1.054 |
| 1.0 | 2.000 | 0.889 |
| 1.2 | 2.446 | 0.773 |

In the same model the linear loop overshoots 10.0% after a reference phase step.

## Fixed point

| quantity | format | design value | code |
|---|---|---|---|
| r (TDC step / reference period) | UQ0.20, 16 bits | 0.003 (30 ps) | 3146 |
| c (counts per fine code at N = 5, 512 cycles) | UQ1.15, 16 bits | 0.28672 (0.28 MHz per code) | 9395 |
| Kp | UQ4.16, 20 bits | Kp0 = 0.24898 at N = 5 | 16317 |
| Ki | UQ0.20, 20 bits | Ki0 = 0.0034237 at N = 5 | 3590 |
| integrator | UQ8.20, clamped to 0.0 to 255.0 | | |
| e (raw decode) | signed, half steps, ±1 to ±33 | | |
| e (after the dither) | signed, eighth steps, -132 to +139 | | |

One LSB of r is 9.54 fs of TDC step at 100 MHz. R0, C0, KP0 and KI0 are localparams in `gain_norm.sv` whose values are printed by `whelk_loop_design --sv`. When the design point moves (for example to measured block values), rerun the tool with `--tdc-step-ps` and `--fine-gain-mhz` and paste its output over them.

## Filter operation

The TDC word is decoded mid-rise, e = (sign ? +1 : -1)·(2k+1) half steps, where k is the number of ones in q[15:0]. Counting ones keeps a bubble in the thermometer word from moving k by more than the bubble itself. There is no zero code, so the loop never rests in a dead zone. Without the reference dither a word with k = 0 reads as ±1 and the loop settles into a dither of one step about the zero crossing. The known dither is then added back (see below), which puts e in eighth steps.

Each rising edge adds Ki·e to the integrator, which saturates at 0 and 255 without wrapping, and sets fine = round(acc + Kp·e), clamped to 0..255. `rail` is high while the integrator sits at either end. Kp and Ki stay defined per half step, so the products of e in eighth steps carry two more fraction bits. The proportional term keeps them, and the integral step is rounded back to the integrator's 20 fraction bits. With `dth` at 0 every result is exactly what the half-step decode gave.

A `load` pulse presets the integrator to `preset`, fraction bits included, and the code to its rounded value. With `gear` high it also starts the gear shift: for the next 60 updates (0.6 µs) Kp is multiplied by 4 and Ki by 16. This pulls in the up to 2.3 ns of phase error seen at a release or band move. With `gear` low a stored loop state is restored as it was, which the loop bench uses to start its transistor run in lock. `enable` low holds the code and the integrator.

## Reference dither

In lock the phase error stays well inside one TDC step, so an undithered TDC reads little more than the sign and the loop gain follows the jitter rather than the calibration. We therefore delay the reference inside the TDC by a known, pseudo-random fraction of a step and subtract it again in the decode.

`dither` runs a 15-bit maximal-length LFSR (x^15 + x^14 + 1) that steps three times a cycle, and each cycle's three new bits are `dth`. Because 2^15 - 1 is not a multiple of 3, the output sequence has the full period of 32767 cycles. Over one period every value appears 4096 times (0 appears 4095 times) and every ordered pair of successive values 512 times (0 then 0 appears 511 times), so the sequence is white as far as the loop can tell. A 3-bit LFSR, or three adjacent bits of a longer one stepped once a cycle, fails the pair count. `dth` changes on the falling edge of ref, so the three switched loads on the TDC's reference buffer have settled before the next sampling edge. It is 0 from the first falling edge after `enable` drops, and the LFSR state is held until `enable` returns.

The sign convention follows the TDC cell. `sign` is high when ref arrived first, that is when the divided edge is late, and a late divided edge must raise the fine code, so e > 0 raises fine. A larger `dth` delays ref by dth/8 of a step, so the TDC reads the divided edge dth/8 of a step earlier than it really is. The filter adds it back:

e = 4·sign·(2k+1) + dth (eighth steps)

For example, a word with k = 0 and sign low read with dth = 5 is -1/2 + 5/8 = +1/8 step, so e = +1. The same word with dth = 4 gives e = 0.

`pi_filter` pairs each word with the dither that was in force at its own sampling edge. `dth` is captured on the falling edge of ref together with the word, and since the dither register updates on that same edge, the capture still takes the old value. The top must therefore connect the live `dth` output of `dither` straight to the filter, with no extra register. The dither span must be one step for the subtraction to be exact. A span that is x % off leaves a residual error of up to 7/8·x % of a step on each word and moves the lock point by 3.5/8·x % of a step.

## Sigma-delta

With `sd_enable` high the code is no longer rounded. A first-order error-feedback sigma-delta adds the fraction left over from the last cycle to acc + Kp·e and takes the integer part, clamped to 0..255, and the new fraction is kept for the next cycle. The code then moves between two adjacent values every cycle, and its mean over n cycles is within 1/n code of the value. For example, 100.3 gives 100 and 101 with 101 on three cycles in ten. The leftover fraction starts at one half after reset, after a load and whenever `sd_enable` is low, so the first code after switching it on is the rounded one and the code does not jump.

## Nudge

A cycle with `nudge` high adds `nudge_shift` to the integrator in the same update as Ki·e, saturating at 0 and 255. The shift is signed and in fine codes with 20 fraction bits, the same scale as the integrator. Band tracking uses it to move the integrator by the band spacing when the coarse code steps, at once or spread over many cycles. A nudge with `enable` low still updates the integrator and the code, as a cycle with e = 0, so the code always follows a coarse step. A nudge does not start the gear shift.

## Gain normalization

A `start` pulse computes

Kp = KP0·(r/R0)·(C0/c)·(N/5), Ki = KI0·(r/R0)·(C0/c)·(N/5)

with round-to-nearest, by one shared restoring divider that produces 20 quotient bits for Kp and then for Ki. `ready` rises 43 cycles after `start`. A quotient wider than 20 bits saturates to all ones, which the calibration windows keep out of reach at N = 5 to 10 (the largest Kp is 14·Kp0).

If r is outside 0.5 to 2 times its design value (2·r < R0 or r > 2·R0), or c is outside 2684 to 63753 (a fine gain of 0.08 to 1.9 MHz a code, around the 0.28 MHz design value), `cal_fail` is raised and the design values R0 and C0 are used instead, so the outputs are the unnormalized design gains KP0·N/5 and KI0·N/5. For example r = 0 (no in-range TDC codes) or c = 0 (a dead fine DAC) both give cal_fail with Kp = 32634 and Ki = 7180 at N = 10.

## Lock detection

Lock is flagged after 64 consecutive cycles in which the dither-corrected error lies within ±2 TDC steps, a fresh divided edge arrived and the integrator is off its rails. Once lock is flagged, 4 consecutive cycles that are saturated (k = 16) or missing their divided edge, or any cycle with the integrator at a rail, drop it. The loss rule is armed only while lock is flagged, so acquisition with a saturated TDC never counts toward a loss.

A divided edge is detected by a toggle flop clocked by `div`. The toggle is sampled first on the falling edge of ref and then on the rising edge, and the rising-edge samples must differ from one cycle to the next. In lock the divided edge sits at the rising edge of ref, so the first flop samples half a period away from it and sees exactly one toggle a cycle, however the edge jitters across ref. A stopped divider or DCO gives no toggle, which counts as a saturated cycle, and a held TDC word can't raise lock. A divided clock at twice the rate gives two toggles a cycle and reads the same way.

## Band tracking

A 10 °C drift moves the locked code by about 36 fine codes, so over the full temperature range the fine code would reach a rail while the loop is locked. `band_track` watches the fine code while `enable` is high, in lock and during acquisition. When it is above 224 on 16 consecutive rising edges it pulses `up` for one cycle and restarts its count. Below 32 it pulses `down` in the same way. No pulse is given at coarse 31 (for `up`) or coarse 0 (for `down`), nor when shifting the fine code by the band spacing would leave 0 to 255 (the next band could not reach the frequency where the fine range is narrower than the spacing), and a single cycle back inside 32 to 224, or with `enable` low, restarts the count. The pulse is high in the cycle after the 16th edge.

The top answers a pulse at the next rising edge by stepping the coarse code by one, and `track_shift` moves the integrator by minus the band spacing for `up` and plus it for `down`. The code after the step ends up about 125 codes from the old one at the nominal spacing (for example 230 becomes 105), which leaves it near the middle of the new band.

How fast the integrator moves depends on the state. In acquisition the step is strobed, the band settles within the 32-cycle wait, and the whole spacing goes into the integrator in the cycle that applies the new band. In lock the step is quiet. The DCO's coarse current then reaches the ring through the 1 MΩ filter without its bypass, so the band moves to first order over about 10 to 12 µs, and the integrator follows it to first order too. Each cycle `track_shift` moves 1/1024 of the shift still due, which gives a time constant of 1024 cycles (10.2 µs), near the slow constants fitted on the split DCO (9.9 to 11.65 µs). The loop takes up the difference between the two curves. In the logic bench's die ramps behind the fitted slow constants of tt, ss and ff, with the model's noise on, the worst phase error is 28 to 69 ps, band steps included. The glide's constant need not match the filter closely: behind slow constants of 4 and 40 µs the budget ramp still holds lock, with the phase error at most 416 and 208 ps (the 4 µs case is close to the TDC's 16 steps, failure note on the glide constant). A strobed step in lock would leave the DCO most of a band off for about 100 ns, which loses lock (failure note "Band tracking in lock loses lock behind the coarse filter").

`band_track` counts nothing until the last step has settled. For a strobed step that is the 32-cycle wait, so a held fine code steps again 49 cycles later. For a quiet step it is the glide, which holds the count while 4 codes or more of the shift are still due (about 3525 cycles, 35 µs, for a spacing of 125). The rest of the glide, down to the last LSB, takes about 12000 to 13500 cycles and goes on with the count running. A drift of the plan's budget (0.1 %/K) at the logic bench's ramp of 33 K/ms needs about 106 µs a band, so the hold never holds back a step that the drift asks for.

## DVFS table

`dvfs_table` holds one entry for each DVFS point (points 0 to 5 for N = 5 to 10): the coarse code, the integrator state (UQ8.20), Kp and Ki, and a valid bit. Reads are combinational from `rpoint`, and points 6 and 7 read as invalid and zero.

A write re-centres the state first, so that a point stored near a band edge does not wake at a rail (a wake 10 °C away needs about 36 codes). The integer part of `wacc` is the fine code. Above 192 the entry is stored at coarse + 1 with `spacing` codes taken off the state, and below 64 at coarse - 1 with `spacing` codes added, with the state saturating at 0 and 255. At coarse 31 (or 0) it is stored as given. A write whose integer part is from 64 to 192 is stored as given.

| written fine, coarse | stored (spacing 117) |
|---|---|
| 224.29, 10 | 107.29, 11 |
| 193.0, 10 | 76.0, 11 |
| 192.99, 10 | as given |
| 64.0, 10 | as given |
| 63.99, 10 | 180.99, 9 |
| 32.29, 10 | 149.29, 9 |
| 224.0, 31 | as given |
| 32.0, 0 | as given |

`clear` drops every valid bit. A write in the same cycle still lands, so its own entry is valid afterwards.

## Ports

`pi_filter`

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset (active low) |
| enable | in | 1 | filter updates on each rising edge |
| load | in | 1 | preset the integrator and code |
| gear | in | 1 | `load` also starts the gear shift |
| preset | in | 28 | integrator state loaded by `load`, UQ8.20 |
| kp, ki | in | 20 | gains, UQ4.16 and UQ0.20 |
| sign, q | in | 1, 16 | TDC word |
| dth | in | 3 | live reference dither from `dither` |
| sd_enable | in | 1 | sigma-delta in place of rounding |
| nudge | in | 1 | move the integrator by `nudge_shift` this cycle |
| nudge_shift | in | 32 | signed fine codes with 20 fraction bits |
| fine | out | 8 | fine DCO code (128 after reset) |
| count | out | 5 | captured k, 0 to 16 |
| rail | out | 1 | integrator at 0 or 255 |
| boost | out | 1 | gear shift active |

`gain_norm`

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset |
| start | in | 1 | begin a normalization |
| ratio | in | 4 | divide ratio N, 5 to 10 |
| r_cal, c_cal | in | 16 | calibration results, UQ0.20 and UQ1.15 |
| kp, ki | out | 20 | normalized gains (0 after reset) |
| ready | out | 1 | gains valid, low while computing |
| cal_fail | out | 1 | r outside 0.5 to 2 times its design value, or c outside 2684 to 63753 |

`lock_detect`

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset |
| enable | in | 1 | low clears lock and both counters |
| div | in | 1 | divided clock, asynchronous |
| count | in | 5 | captured k from `pi_filter` |
| rail | in | 1 | integrator at a rail |
| lock | out | 1 | lock flag |

`dither`

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset |
| enable | in | 1 | run the LFSR |
| dth | out | 3 | reference dither, changes on the falling edge, 0 while disabled |

`band_track`

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset |
| enable | in | 1 | count while high |
| fine | in | 8 | fine code from `pi_filter` |
| coarse | in | 5 | live coarse code |
| up, down | out | 1 | one-cycle request to step the band |

`track_shift`

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset |
| active | in | 1 | loop running (acquisition or lock); low applies all that is due at once |
| step, up | in | 1 | the top steps the band this cycle, and its direction |
| quiet | in | 1 | the step is taken in lock and spread out |
| spacing | in | 9 | measured band spacing in fine codes |
| nudge, shift | out | 1, 32 | shift of this cycle for `pi_filter`, signed codes with 20 fraction bits |
| pending | out | 32 | shift still due, added to the integrator on a table write-back |
| quiet_step | out | 1 | the new band of a quiet step applies at the next edge, for `coarse_bypass` |
| gliding | out | 1 | a quiet step has 4 codes or more still due, which holds `band_track` |

`dvfs_table`

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset |
| write | in | 1 | store an entry at the rising edge |
| wpoint | in | 3 | point written, 0 to 5 |
| wcoarse, wacc | in | 5, 28 | coarse code and integrator state (UQ8.20) |
| wkp, wki | in | 20 | gains, UQ4.16 and UQ0.20 |
| spacing | in | 9 | measured band spacing in fine codes |
| rpoint | in | 3 | point read |
| rcoarse, racc, rkp, rki | out | 5, 28, 20, 20 | stored entry |
| rvalid | out | 1 | entry written since the last clear |
| clear | in | 1 | drop every valid bit |

## In the loop deck

The loop deck runs the filter inside the product controller `whelk_ctrl`, which ngspice runs in Icarus through `d_cosim` with `benches/loop_top.sv` as its top. That top maps the vectors and restores a saved table entry over the register port, as described in the loop notes.

## Tests

`tests/rtl/run.sh NAME` compiles a bench with `iverilog -g2012` and runs it, and fails unless the simulation exits with status 0 and prints `N passed, 0 failed`. NAME is one of the following, or `all`.

| bench | what it checks |
|---|---|
| pi_filter | outputs known in reset; e = +1 and -1 at k = 0 and +33 and -33 at k = 16; a bubble word; the gear shift lasts exactly 60 updates; integrator saturation and rail flag at both ends; code clamp; hold; a load without gear keeps the fraction and rounds the code; an oversized preset clamps; dither subtraction through Kp = 4 and Ki = 0.5 with words of both signs and dth from 0 to 7, which a wrong sign or a factor of 2 fails; 399 words from a TDC model on the live `dither` output each decoded with the dither of their own sampling edge; the sigma-delta mean within one code over 1000 cycles at 100.3, 7.9, 254.6, 0.05 and 31 plus one LSB, on two adjacent codes only, with the proportional term included, and 100.5 alternating; nudges of ±117 codes with the fraction kept, nudges of -0.75, +2 plus one LSB and one LSB down, with an integral step, saturating at both rails and with the filter disabled |
| dither | dth 0 in reset and while disabled; the LFSR state returns after exactly 32767 cycles and the output repeats with that period; every value 4096 times (0 4095 times) and every ordered pair 512 times (0,0 511 times) over one period; no change away from a falling edge; 0 from the falling edge after enable drops, state held and resumed |
| band_track | 15 and 16 cycles above 224 and below 32 (no pulse, one pulse); 31 and 32 cycles (one, two); 224 and 32 inside the window; the pulse lasts one cycle right after the 16th edge; a break and a disabled cycle restart the count; no up at coarse 31 and no down at coarse 0, the other direction still working; no pulse when the spacing is wider than the code's distance to the far rail; never both |
| track_shift | nothing in reset; whole steps of -125 and +60 codes in the cycle after the step; a quiet step's first share of 1/1024, its one-cycle flag, 0.3679 of the step left after 1024 cycles, the hold ending after about 3525 cycles with 121 codes moved, exactly 125 codes in all and the glide ending within 12000 to 13500 cycles; a quiet step down of 60 against the law after 1000 cycles; the rest applied at once when the loop stops; two quiet steps adding up; a quiet step as the loop stops taken whole |
| dvfs_table | re-centring at fine 32, 63.99, 64.0, 128, 192.99, 193.0 and 224 with the fraction kept; fine 224 at coarse 31 and 32 at coarse 0 stored as given, the other direction at each limit re-centred; spacing 90; saturation at 0 and 255; six points kept apart; points 6 and 7 empty; combinational reads; clear, and clear with a write |
| dither_loop | pi_filter with the live dither around the discrete loop of closed_loop, with 1.5 ps of random-walk jitter a cycle (fixed seed): the lock point within ±2 ps of zero with the dither, near +13 ps when the dither is kept from the filter, and within ±2 ps with the sigma-delta; without jitter the sigma-delta lowers the rms phase error by at least a fifth |
| gain_norm | Kp, Ki and cal_fail against `whelk_loop_design --gains` for N = 5 to 10 and r and c over and just outside their windows, within 1 LSB plus 0.02% (the rounding of KP0 and KI0 scaled by up to 9.3); ready within 50 cycles |
| lock_detect | no lock after 63 good cycles, lock after 64; 3 saturated cycles keep lock and 4 drop it; saturation before lock is not counted; a rail drops lock; a stopped divider drops lock and a held word never raises it; edges straddling ref by ±15 ps give no false loss; a divided clock at twice the rate never locks |
| closed_loop | gain_norm and pi_filter at N = 10 around a discrete loop (2.8 ps per code a cycle, 30 ps TDC, 16 steps); overshoot after a 300 ps step within 5 points of the design 10%; within one step in 1.5 µs; no limit cycle wider than one step |

In the Icarus run of `tb_dither_loop` (the RTL around the discrete-time loop model with an ideal uniform TDC, not transistors) the phase error over 4000 cycles after 1000 of settling was:

| TDC first code edges (steps) | jitter a cycle (ps) | dither | sigma-delta | mean (ps) | rms (ps) | peak (ps) |
|---|---|---|---|---|---|---|
| ±1.0 | 1.5 | on | off | 0.35 | 5.01 | 16.9 |
| ±1.0 | 1.5 | on, not subtracted | off | 13.37 | 7.20 | 40.2 |
| ±1.0 | 1.5 | on | on | 0.17 | 4.39 | 15.1 |
| ±1.0 | 0 | on | off | 0.78 | 3.59 | 14.8 |
| ±1.0 | 0 | on | on | 0.31 | 2.03 | 8.0 |
| ±1.8 | 1.5 | off | off | 0.56 | 4.16 | 21.4 |
| ±1.8 | 1.5 | on | on | -3.09 | 7.98 | 33.4 |

In this model the dither does not lower the phase error. Its subtracted quantization error (uniform over one step) passes through the loop and adds to the jitter, and what it buys is a TDC gain that no longer depends on the jitter. The sigma-delta takes out most of the fine-code steps. A central code wider than the dither span (the ±1.8 step row) leaves the dithered decode nonlinear and moves the lock point, which is why the TDC's first code edges must sit at ±1 step.

The gain_norm bench needs `build/bin/whelk_loop_design` (or `WHELK_LOOP_DESIGN` set to the tool). Results go under `build/rtl_tests` unless `RTL_TEST_DIR` is set. In the Icarus run of `tb_closed_loop` (the RTL around a discrete-time loop model, not transistors) the filter gave 11.1% overshoot and settled within one step 540 ns after the step, with the phase error inside ±9.6 ps and the fine code dithering over 99 to 101 afterwards.
