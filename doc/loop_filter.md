# Loop filter

The loop filter sets the fine DCO code from the TDC word once every reference cycle. It is a proportional-integral filter whose gains are normalized on chip from the measured TDC step and DCO gain, so the closed loop keeps a 2 MHz bandwidth over the divide ratios and corners. Three modules make it up: `pi_filter`, `gain_norm` and `lock_detect`, all clocked by the buffered 100 MHz reference with an asynchronous active-low reset.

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
| c (counts per fine code at N = 5, 512 cycles) | UQ0.16, 16 bits | 0.28672 (0.28 MHz per code) | 18790 |
| Kp | UQ4.16, 20 bits | Kp0 = 0.24898 at N = 5 | 16317 |
| Ki | UQ0.20, 20 bits | Ki0 = 0.0034237 at N = 5 | 3590 |
| integrator | UQ8.20, clamped to 0.0 to 255.0 | | |
| e | signed, half steps, ±1 to ±33 | | |

One LSB of r is 9.54 fs of TDC step at 100 MHz. R0, C0, KP0 and KI0 are localparams in `gain_norm.sv` whose values are printed by `whelk_loop_design --sv`. When the design point moves (for example to measured block values), rerun the tool with `--tdc-step-ps` and `--fine-gain-mhz` and paste its output over them.

## Filter operation

The TDC word is decoded mid-rise, e = (sign ? +1 : -1)·(2k+1) half steps, where k is the number of ones in q[15:0]. Counting ones keeps a bubble in the thermometer word from moving k by more than the bubble itself. There is no zero code, so the loop never rests in a dead zone. A word with k = 0 reads as ±1 and the loop settles into a dither of one step about the zero crossing.

Each rising edge adds Ki·e to the integrator, which saturates at 0 and 255 without wrapping, and sets fine = round(acc + Kp·e), clamped to 0..255. `rail` is high while the integrator sits at either end.

A `load` pulse presets the integrator to `preset`, fraction bits included, and the code to its rounded value. With `gear` high it also starts the gear shift: for the next 60 updates (0.6 µs) Kp is multiplied by 4 and Ki by 16. This pulls in the up to 2.3 ns of phase error seen at a release or band move. With `gear` low a stored loop state is restored as it was, which the loop bench uses to start its transistor run in lock. `enable` low holds the code and the integrator.

## Gain normalization

A `start` pulse computes

Kp = KP0·(r/R0)·(C0/c)·(N/5), Ki = KI0·(r/R0)·(C0/c)·(N/5)

with round-to-nearest, by one shared restoring divider that produces 20 quotient bits for Kp and then for Ki. `ready` rises 43 cycles after `start`. A quotient wider than 20 bits saturates to all ones, which the 0.5 to 2 times window keeps out of reach at N = 5 to 10 (the largest Kp is 8·Kp0).

If r or c is outside 0.5 to 2 times its design value (2·r < R0, r > 2·R0, and likewise for c), `cal_fail` is raised and the design values R0 and C0 are used instead, so the outputs are the unnormalized design gains KP0·N/5 and KI0·N/5. For example r = 0 (no in-range TDC codes) or c = 0 (a dead fine DAC) both give cal_fail with Kp = 32634 and Ki = 7180 at N = 10.

## Lock detection

Lock is flagged after 64 consecutive cycles in which k ≤ 2, a fresh divided edge arrived and the integrator is off its rails. Once lock is flagged, 4 consecutive cycles that are saturated (k = 16) or missing their divided edge, or any cycle with the integrator at a rail, drop it. The loss rule is armed only while lock is flagged, so acquisition with a saturated TDC never counts toward a loss.

A divided edge is detected by a toggle flop clocked by `div`. The toggle is sampled first on the falling edge of ref and then on the rising edge, and the rising-edge samples must differ from one cycle to the next. In lock the divided edge sits at the rising edge of ref, so the first flop samples half a period away from it and sees exactly one toggle a cycle, however the edge jitters across ref. A stopped divider or DCO gives no toggle, which counts as a saturated cycle, and a held TDC word can't raise lock. A divided clock at twice the rate gives two toggles a cycle and reads the same way.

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
| r_cal, c_cal | in | 16 | calibration results, UQ0.20 and UQ0.16 |
| kp, ki | out | 20 | normalized gains (0 after reset) |
| ready | out | 1 | gains valid, low while computing |
| cal_fail | out | 1 | r or c outside 0.5 to 2 times its design value |

`lock_detect`

| port | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | reference clock, asynchronous reset |
| enable | in | 1 | low clears lock and both counters |
| div | in | 1 | divided clock, asynchronous |
| count | in | 5 | captured k from `pi_filter` |
| rail | in | 1 | integrator at a rail |
| lock | out | 1 | lock flag |

## Co-simulation wrapper

`benches/loop_ctrl.sv` holds `loop_ctrl`, the d_cosim top of the loop deck. After reset it starts the normalization, or takes KP_PRESET and KI_PRESET when the gains are preset. When the gains are ready it raises `en` to start the DCO, and WARMUP reference cycles later it raises `run`, loads the filter with ACC_PRESET and starts the gear shift. Holding the DCO off until then saves the deck ring simulation. Until the release the fine output shows the rounded ACC_PRESET. The filter acts only on words captured after the first divided edge, because the word before it is stale. A failed calibration keeps the fallback gains running but never flags lock. With FREEZE = 1 the filter stays idle at its preset while the divider runs and lock detection works as usual.

A run started in lock (START_LOCKED = 1) takes the gains, the integrator and the lock flag of an earlier run, keeps `en` high from reset and releases without the gear shift. Its lock output holds LOCK_PRESET, since the run is too short for the 64-cycle count. With TRACE = 1 the wrapper writes `ctrl_trace.txt` in the run folder, one line at each falling edge of ref after the release: time, fine code, the last e applied, the integrator (UQ8.20), Kp, Ki, lock and gear shift.

| parameter | default | meaning |
|---|---|---|
| COARSE_PRESET | 16 | coarse code |
| ACC_PRESET | 128·2^20 | integrator start, UQ8.20 |
| RATIO | 10 | divide ratio N |
| R_PRESET | 3146 | round(step · fref · 2^20), e.g. 30 ps gives 3146 |
| C_PRESET | 18790 | round(Kdco/5 · 512 · T · 2^16), Kdco the fine gain at the output in Hz per code, e.g. 0.28 MHz gives 18790 |
| FREEZE | 0 | 1 holds the fine code at its preset and the filter idle |
| WARMUP | 4 | reference cycles from `en` to `run` |
| PRESET_GAINS | 0 | 1 takes KP_PRESET and KI_PRESET in place of the normalization |
| START_LOCKED | 0 | 1 starts in lock as described above |
| KP_PRESET, KI_PRESET | 0 | preset gains, UQ4.16 and UQ0.20 |
| LOCK_PRESET | 0 | lock output of a run started in lock |
| TRACE | 0 | 1 writes the controller trace |

A deck compiles the wrapper with its presets and names the result in the model line:

```
iverilog -g2012 -o loop_ctrl.vvp -P loop_ctrl.COARSE_PRESET=21 -P loop_ctrl.ACC_PRESET=146800640 \
  -P loop_ctrl.RATIO=10 -P loop_ctrl.R_PRESET=3146 -P loop_ctrl.C_PRESET=18790 \
  benches/loop_ctrl.sv rtl/pi_filter.sv rtl/gain_norm.sv rtl/lock_detect.sv
```

```
.model ctrl d_cosim simulation="ivlng" sim_args=["loop_ctrl.vvp"]
actrl [rst_n q15 q14 ... q0 sign div ref] [lock en run r3 r2 r1 r0 c4 ... c0 f7 ... f0] ctrl
```

Note that d_cosim maps the first node of each bracket to the top bit of the vector (din[19] and dout[19]), so the lists run from bit 19 down to bit 0. The reset must start low in the deck (d_cosim presents it as a falling edge at the start). With the normalization and the default WARMUP, `en` rises on the 45th rising edge of ref after the reset is released and `run` on the 49th.

## Tests

`tests/rtl/run.sh NAME` compiles a bench with `iverilog -g2012` and runs it, and fails unless the simulation exits with status 0 and prints `N passed, 0 failed`. NAME is one of the following, or `all`.

| bench | what it checks |
|---|---|
| pi_filter | outputs known in reset; e = +1 and -1 at k = 0 and +33 and -33 at k = 16; a bubble word; the gear shift lasts exactly 60 updates; integrator saturation and rail flag at both ends; code clamp; hold; a load without gear keeps the fraction and rounds the code; an oversized preset clamps |
| gain_norm | Kp, Ki and cal_fail against `whelk_loop_design --gains` for N = 5 to 10 and r, c over and just outside the 0.5 to 2 window, within 1 LSB plus 0.02% (the rounding of KP0 and KI0 scaled by up to 8); ready within 50 cycles |
| lock_detect | no lock after 63 good cycles, lock after 64; 3 saturated cycles keep lock and 4 drop it; saturation before lock is not counted; a rail drops lock; a stopped divider drops lock and a held word never raises it; edges straddling ref by ±15 ps give no false loss; a divided clock at twice the rate never locks |
| closed_loop | gain_norm and pi_filter at N = 10 around a discrete loop (2.8 ps per code a cycle, 30 ps TDC, 16 steps); overshoot after a 300 ps step within 5 points of the design 10%; within one step in 1.5 µs; no limit cycle wider than one step |
| loop_ctrl | the wrapper with five preset sets: outputs known at every edge, presets in reset, run on a rising edge within 50 cycles, lock in a locked stand-in, no lock with a failed calibration, FREEZE holds the code, preset gains with the gear shift, a run started in lock (DCO on in reset, no gear shift, flag held) |

The gain_norm bench needs `build/bin/whelk_loop_design` (or `WHELK_LOOP_DESIGN` set to the tool). Results go under `build/rtl_tests` unless `RTL_TEST_DIR` is set. In the Icarus run of `tb_closed_loop` (the RTL around a discrete-time loop model, not transistors) the filter gave 11.1% overshoot and settled within one step 540 ns after the step, with the phase error inside ±9.6 ps and the fine code dithering over 99 to 101 afterwards.
