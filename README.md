# whelk

whelk is a per-tile clock generator for a many-core SoC in IHP SG13G2. It is an integer-N all-digital PLL that multiplies a 100 MHz reference by N = 5 to 10, so it gives six DVFS points from 0.5 to 1.0 GHz. A flash TDC compares the reference with the divided clock, a proportional-integral filter in SystemVerilog turns the TDC word into a fine code, and a current-starved ring DCO with coarse and fine current DACs closes the loop. The loop gain is normalized on chip from the TDC step and the DCO gain, so the 2 MHz bandwidth holds over divide ratios and corners.

```
            +-------+  sign, q[15:0]   +----------------------------+  coarse[4:0], fine[7:0], en
 ref ------>|  tdc  |----------------->|  controller (rtl/)         |-------------------------+
        +-->|       |<-- dth[2:0] -----|  whelk_ctrl: sequencer,    |                         v
        |   +-------+                  |  calibrations, pi_filter,  |  nbias +-------------------+     +--------+
        |                              |  lock_detect, dither,      |  +---->| dco: DACs + ring  |---->| clkbuf |--> clk_out
        |   +---------+  div           |  band_track, dvfs_table,   |  |     +-------------------+     +--------+   200 fF
        +---| divider |--------------->|  regs                      |  |              |                 ^
            | /5..10  |<-- ratio, run -|                            |--------------------------------- gate
            |         |<---------------------------------------------------------------+
            +---------+                +----------------------------+  |
                                              bias (beta multiplier) --+
```

The supply is 1.2 V ±5% and the die runs from -40 to 125 °C. The circuits are hand-written ngspice subcircuits on sg13_lv devices with kit rppd resistors, MIM capacitors and an HBT. The controller (`rtl/whelk_ctrl.sv`, described in `doc/controller.md`) runs the cold start with its band search and calibrations, the DVFS table, moves, standby and wake, and a 16-bit register port.

## Results

"schematic" means the transistor netlists simulated with junction areas and estimated wire loads, since nothing is drawn yet. "model" means the event-driven loop model around the Verilated controller, with its block parameters taken from the same corner's block runs. Figures at the typical corner (tt, 1.2 V, 27 °C):

| block | figure | value | run | source |
|---|---|---|---|---|
| dco | lowest and highest frequency | 383.2 and 1726.9 MHz | `dco` bench at tt | schematic |
| dco | least overlap of adjacent bands | 0.405 of the fine range | `dco` bench at tt | schematic |
| dco | least overlap, ten fixed-seed mismatch samples | 0.360 | `dco` bench, mismatch at tt | schematic |
| dco | least fine range of the bands in 0.5 to 1.0 GHz | 134.2 MHz | `dco` bench at tt | schematic |
| dco | drift of a fixed code near 1 GHz over 17 to 37 °C | +0.040 %/K | `dco` bench at tt | schematic |
| bias and dco | supply power near 1 GHz | 1.55 mW | `dco` bench at tt | schematic |
| dco | settling to 1 % of a 64 to 191 fine step, of a one-band coarse step with the 160 ns strobe, and from the enable with the 640 ns strobe | 5.1 ns, 109.9 ns, 151.7 ns | `dco` bench at tt (fine step), the `dco` bench's coarse step and enable run inside the `model` bench at tt | schematic |
| dco | phase noise at 1 MHz from 1 GHz, white part of the period jitter | -93.8 dBc/Hz, 0.45 ps | noise step of the `model` bench at tt (impulse sensitivity at the held ring, inner and fast gate nodes, each device weighted by its own signed transfer), an estimate | schematic |
| dco | metamodel on 22 held-out samples: RMSE, σ; its worst error against the bench's fine table | 2.87, 2.67 MHz; +6.99 % | metamodel and table steps of the `model` bench at tt | schematic |
| tdc | mean step | 28.0 ps | `tdc` bench at tt | schematic |
| tdc | first code edges (k from 0 to 1), div late and ref late, in a 100 MHz cycle after one of k = 0 | +27.0 and -25.7 ps (+0.96 and -0.92 steps) | `tdc` bench at tt | schematic |
| tdc | the same after a cycle of k ≥ 3, and the larger shift between the two (memory) | +27.9 and -26.8 ps, 0.037 steps | `tdc` bench at tt | schematic |
| tdc | sign flip in continuous cycles, and its distance from the centre of the k = 0 window | +2.9 ps, 0.08 steps | `tdc` bench at tt | schematic |
| tdc | reference dither span | 0.97 steps | `tdc` bench at tt | schematic |
| tdc | supply power at 100 MHz | 0.36 mW | `tdc` bench at tt | schematic |
| divider | highest clock at which ratios 5 to 10 all count exactly | 2250 MHz | `divider` bench at tt | schematic |
| divider | output high time, input edge to output, power at 1 GHz and N = 10 | 2.98 cycles, 329 ps, 0.30 mW | `divider` bench at tt | schematic |
| clkbuf | duty cycle into 200 fF at 1.0 and 0.5 GHz | 50.0 and 50.0 % | `clkbuf` bench at tt | schematic |
| clkbuf | shortest output pulse with `gate` swept in 1 ps steps | 0.499 of a period | `clkbuf` bench at tt | schematic |
| clkbuf | supply power at 1 GHz | 0.59 mW | `clkbuf` bench at tt | schematic |
| clkbuf | reset with the gate open and the ring parked high: `clk_out` high after `en` falls, pulses after the restart with `gate` low | 0.44 ns, none | `clkbuf` bench at tt | schematic |
| loop | lock: flag up (dither-corrected error within ±2 steps for 64 cycles) and every TDC word of the last 64 cycles within k ≤ 2 | locked, largest k 2 | `loop` bench, settling run at tt, `whelk_ctrl` restored from a saved entry with r from the measured 28.0 ps step | schematic TDC and bias, behavioural DCO and divider |
| loop | response to a 296 ps start error: settling, overshoot | 400 ns, 107 % | `loop` bench, settling run at tt | schematic TDC and bias, behavioural DCO and divider |
| loop | phase error of the 32 cycles before the modulation: rms, peak to peak (noiseless run, not random jitter) | 15.3 ps, 54.7 ps | `loop` bench, settling run at tt | schematic TDC and bias, behavioural DCO and divider |
| loop | transfer of a 9.80 ps (0.35-step) reference sine at 6.25 MHz: gain, phase | 0.50, -125° | `loop` bench, settling run at tt | schematic TDC and bias, behavioural DCO and divider |
| loop | model against the settling run: settling, overshoot, transfer at the sine; the model's noiseless limit cycle over its last 64 cycles, peak to peak | 7.5 %, 7.7 %, 28.6 %; 21.6 ps | `loop` bench at tt | model |
| loop | DCO cycles in each of ten divided periods, `clk_out` edges | 10 in every period, 102 | `loop` bench, transistor run at tt | schematic |
| loop | reference spur at 1.0 GHz, analog supply power with 200 fF | -55.1 dBc, 2.77 mW | `loop` bench, transistor run at tt | schematic |
| loop model | cold start to lock, worst over N = 5 to 10; at N = 5 with the die -10 to +10 K off the corner | 37.8 µs; 37.7 µs | `model` bench at tt | model |
| loop model | TDC calibration over 1206 cold starts at N = 5 to 10 with the die -10 to +10 K off the corner in 0.1 K steps: r error against the TDC step, worst and rms; starts that locked, slowest | 4.16 %, 2.10 %; 1206 of 1206, 38.4 µs | `model` bench at tt, die sweep | model |
| loop model | preset's frequency error at the release, worst over N = 5 to 10; calibrated over local fine gain at the locked code | +0.199 %; 0.938 to 0.964 | `model` bench at tt, cold starts | model |
| loop model | table fill from N = 10: command to lock at home, entries stored | 176.9 µs, 6 of 6 | `model` bench at tt | model |
| loop model | relock from standby or a move, die 10 °C away; wake from standby | 1.18 µs, 1.10 µs | `model` bench at tt | model |
| loop model | bandwidth and peaking over N = 5 to 10, calibrated, with noise and dither on | 1.867 to 2.006 MHz, 0.90 dB | `model` bench at tt | model |
| loop model | integrated jitter 10 kHz to 50 MHz at 1.0 GHz, an estimate from simulated sensitivities | 6.14 ps (DCO white 3.67, DCO flicker 3.85, TDC noise 0.00, TDC quantization 1.81, fine quantization 1.48) | `model` bench at tt | model |
| logic | self-checking bench around the model, reset test | 0 failures of 111 checks, no unknown output | `logic` bench | model and RTL |
| logic | TDC calibration with the slip at 1/q + d of the divided period (q = 3 to 10 above, 5 to 10 below, \|d\| ≤ 0.002) at 20, 28.3 and 40 ps: r error worst and rms, runs without r, longest run | 3.39 %, 0.75 %; 0 of 1722; 1127 cycles | `logic` bench, Icarus | RTL on a phase plant |

The same benches at the slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, -40 °C) corners, from the same CI run on the schematic, the loop model rows from the model:

| block | figure | ss | ff |
|---|---|---|---|
| dco | lowest and highest frequency | 305.3 and 1218.3 MHz | 462.9 and 2362.9 MHz |
| dco | highest frequency at ss and -40 °C | 1265.5 MHz | |
| dco | least overlap of adjacent bands | 0.483 | 0.388 |
| dco | settling of the fine step, the coarse step and from the enable | 6.0 ns, 150.0 ns, 219.5 ns | 3.4 ns, 160.7 ns, 127.0 ns |
| dco | phase noise at 1 MHz from 1 GHz, an estimate; bias and DCO power | -94.7 dBc/Hz, 1.41 mW | -91.8 dBc/Hz, 1.73 mW |
| tdc | mean step | 39.4 ps | 20.9 ps |
| tdc | first code edges in continuous cycles after k = 0, in steps | +1.02, -1.00 | +1.06, -1.04 |
| tdc | memory of the first edges, sign flip from the window's centre | 0.038, 0.05 steps | 0.045, 0.03 steps |
| tdc | dither span | 0.97 steps | 0.95 steps |
| divider | highest exact clock | 1600 MHz | 3150 MHz |
| clkbuf | duty cycle at 1.0 GHz, shortest pulse with `gate` swept | 49.7 %, 0.496 | 49.9 %, 0.498 |
| clkbuf | reset case: `clk_out` high after `en` falls, pulses after the restart | 0.62 ns, none | 0.32 ns, none |
| loop | settling run: lock, largest k of the last 64 words | locked, 1 | **lock flag low at the end**, 2 |
| loop | settling run: start error, settling, overshoot | 290 ps, 350 ns, 74 % | 297 ps, 370 ns, 133 % |
| loop | settling run: phase error of the 32 cycles before the modulation, rms and peak to peak | 14.7, 62.6 ps | 15.5, 59.6 ps |
| loop | settling run: transfer of the 0.35-step sine, gain and phase | 0.38, -139° | 0.36, -102° |
| loop | model against the settling run: settling, overshoot, transfer at the sine | 5.7 %, 0.1 %, 57.4 % | 8.1 %, 2.3 %, 66.4 % |
| loop | transistor run: DCO cycles a divided period, `clk_out` edges | 10, 102 | 10, 102 |
| loop | transistor run: reference spur, analog power | -53.9 dBc, 2.53 mW | -60.1 dBc, 3.14 mW |
| loop model | cold start, relock, bandwidth, peaking, jitter | 37.5 µs, 1.05 µs, 1.513 to 1.625 MHz, 1.18 dB, 6.76 ps | 38.2 µs, 1.10 µs, 1.780 to 2.093 MHz, 0.92 dB, 7.21 ps |
| loop model | preset error at the release, calibrated over local gain, worst over N | +0.072 %; **0.892** to 0.965 | **+0.490 %**; 0.930 to 0.989 |
| loop model | cold start at N = 5 with the die up to 10 K inward; table fill | 37.5 µs; 176.1 µs, 6 of 6 | 38.6 µs; 177.9 µs, 6 of 6 |
| loop model | TDC calibration over the die sweep (606 starts, 10 K inward in 0.1 K steps): r error worst and rms, slowest lock | **6.26 %**, 2.17 %; 37.8 µs | 4.97 %, 1.77 %; 38.8 µs |

Every figure in both tables comes from one CI run (`.ci/run` on a clean clone of commit 1eab195, `signoff run signoff/whelk.toml`), which ran each bench at its corners, with the TDC on sense-amplifier flops and lock judged on the dither-corrected error. The loop model's DCO is the `dco` bench's points of the schematic at 17 fine codes in the bands that the band search and lock reach at the corner, with a monotone cubic between them and each band's own drift, and the metamodel fills the other bands (model notes). Every model figure is an estimate from the model, not from transistors, and every jitter figure comes from simulated noise sensitivities, not from a transient with noise. The corner crossings (slow and cold, fast and hot at low supply, and the passives against the transistors) are in `doc/corners.md`.

The whole loop on transistors takes two hours or more of ngspice a corner, so the `loop` bench signs off lock by the specification's two shorter runs. In both, `whelk_ctrl` comes up as a system would after power-up with a saved table: reset is released with `standby` high, the saved calibration and table entry are written over the register port, and `standby` falls. The settling run closes the loop on the transistor TDC and bias around a behavioural oscillator-and-divider fitted at the corner, from a 300 ps start error, and then moves the reference by a 0.35-step sine where the TDC gives the sign alone. The loop model is run on the same case and compared on both. The transistor run then puts every block on transistors for ten reference cycles, restored from the settling run's final entry with the gate open from the release. `make loop-full CORNER=tt|ss|ff` runs the whole transistor loop outside CI, and its runs at the three corners (on the first cut of the cells, before the restore) all locked. `doc/loop.md` describes the runs and records those results.

## What is not met

These figures miss their limits and are listed, with their reasons, in `signoff/pending`, which CI prints. The figures are from the same CI run:
- The calibrated gain at ss and N = 10 is 0.892 of the local gain at the locked code, against the plan's ±10 % (0.906 to 0.989 at every other corner and ratio). In the CI run before this TDC calibration it was 0.829, traced then to the chord placing the step a few codes above the lock code, where the band is flatter and the step counts only 14 edges (one edge is 7 % of c); what moved it to 0.892 was not traced.
- At ff and N = 5 the preset lands 0.490 % above 500 MHz, against the plan's 0.2 % (at most 0.199 % everywhere else). In the CI run before this TDC calibration it was 0.717 %, traced then to the loop locking near the bottom of band 0, the steepest part of the fine curve, where the straight line across the step reads about 3 codes high; what moved it to 0.490 % was not traced. The loop pulls it in within the 38.2 µs cold start.
- The TDC calibration reads r 6.26 % above the TDC step in one of the 606 cold starts of the die sweep at ss (N = 9, the die 10 K below the corner), against the plan's 6 % (4.16 % at tt and 4.97 % at ff; `model` bench, model). About 2 % of every reading is the `tdc` deck's outer codes lying wider than its mean step; the rest is a slip whose phases stay on some 50 lanes, which three moves of a quarter code did not leave. Over die sweeps at five noise seeds at ff and three at tt and ss, 2 of 8466 starts read more than 6 % off (hand runs of `whelk_model die_sweep` on the same parameter files). Before this calibration the same sweep read up to 100, 13.4 and 27.9 % off at tt, ss and ff, and three starts at tt ended in `cal_fail` (failure note "tdc_cal: slips near simple fractions of the divided period").
- At ff the settling run of the `loop` bench ends with its lock flag low. The bench restores the chord code of its band, which reads 1.68 % high on the transistor DCO, so the run starts with a frequency error and overshoots 133 %. Restoring the code of the chip's gain step instead put the check point within 0.015 % and locked all three corners with 18 to 28 % overshoot, but the model's settling and overshoot agreement then missed at ss and ff by differences below one TDC step, so the bench keeps the chord restore (failure note "Loop bench restore at the step's preset").
- The DCO's phase noise at ff is -91.8 dBc/Hz against the -92 dBc/Hz of the project's own row (-93.8 and -94.7 at tt and ss; noise step of the `model` bench, schematic, an estimate). The ring stages give most of it. The jitter row is met at every corner (6.1 to 7.2 ps).
- The model misses the settling run's transfer of the 0.35-step sine by 28.6, 57.4 and 66.4 % at tt, ss and ff. The settling run's phase error spans 55 to 63 ps before the sine, the tail of its overshoot, against the model's noiseless limit cycle of 17 to 25 ps. The settling and overshoot rows are met at every corner (5.7 to 8.1 % and 0.1 to 7.7 %). The settling run's own TDC words agree with the `tdc` deck's table only after a skew of 5 to 15 ps, whose cause is not found (`tdc_loop_skew`).
- At two range crossings the TDC's first code edges leave ±15 % of a step, too wide when cold (+1.26 and -1.22 steps at ss_cold) and too narrow when hot (+0.70 and -0.78 at ff_hot_low), on a `signoff sim` of the `tdc` bench at the crossings (schematic, `doc/corners.md`).
- CI time: CI has 120 minutes and may get a 2-core machine, so one CI run may take at most 180 CPU minutes with the layout and the flow, 150 before them, and no bench corner more than 20. The CI run of commit 1eab195 took 182.3 CPU minutes (10875 s user and 65 s system for `.ci/run` and all it ran, 31.9 minutes of wall time on 8 cores), 160.7 of them in the sign-off benches. A `model` bench corner took 21.0 to 21.6 CPU minutes, of which the die sweep 0.2 to 0.4, and a `loop` bench corner 19.2 to 21.9 (`make bench-time`), against 19.6 to 20.5 and 17.8 to 20.0 in the run before on unchanged loop benches, so part of the rise is the machine's load. A second CI run, on commit d64fbe2 with the same figures, took 199.9 CPU minutes and 35.4 minutes of wall time. That is 32 minutes over the aim before the layout and the flow (`signoff/pending`, `ci_two_cores` and `block_bench_time`), and it was not run on two cores.

The OpenROAD flow of the controller and its power, the standby transistor run, the drawn DCO and the datasheet are not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf cell a file (`bias`, `dco`, `tdc`, `divider`, `clkbuf`) and `whelk_analog.sp`, the level that wires them |
| `benches/` | ngspice decks and bench scripts, the thin `d_cosim` top that restores `whelk_ctrl` in the loop deck, the behavioural oscillator-and-divider of the settling run, and the behavioural stand-ins used to bring the loop deck up |
| `rtl/` | the controller's SystemVerilog |
| `model/` | C++17: the measurement tool `whelk_measure`, the z-domain loop design `whelk_loop_design`, the DCO metamodel `whelk_fit`, the event-driven loop model `whelk_model` around the Verilated controller, and the self-checking logic bench `whelk_logic`, with their tests |
| `tests/` | the Icarus benches of the logic (`tests/rtl`), inputs the project writes (`tests/cases`), files from elsewhere (`tests/fixtures`), and the planted faults (`tests/faults`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes, the design review table and the design failures met so far |

## Commands

The tests:

    make test

The loop bench at the typical corner, the settling run and the ten transistor cycles (about 20 minutes):

    make loop-tt

The whole transistor loop at one corner, outside CI (two hours or more):

    make loop-full CORNER=tt

Each block's bench at the crossings of the corner ranges (slow and cold, fast and hot at low supply, and the passives against the transistors), outside CI:

    make crossings

The DCO's margin against stalling at its lowest code, at tt, ss, ff and slow and cold, outside CI:

    make dco-stall

`make signoff` runs the whole sign-off, as CI does (`.ci/run`). `.ci/run` installs what Debian serves when it is missing (CMake, a C++ compiler, Icarus Verilog and Verilator 5 or later), and it needs ngspice, `signoff` and the kit under `$PDK_ROOT` on the machine. After a sign-off, `make bench-time` prints the CPU minutes of every bench run, from the `cpu_minutes` that each command bench prints and from the ngspice logs of the deck benches (`doc/loop.md` has the last figures).

## Tools

The project needs these tools, which the machine provides: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator 5 or later, Yosys, CMake 3.29 or later (for the tests' exit status check) and a C++17 compiler. Sign-off uses `signoff`, the team's sign-off command, which judges every figure against the specification's limits in `signoff/whelk.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.
