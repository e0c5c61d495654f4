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
| dco | lowest and highest frequency | 314.4 and 1585.7 MHz | `dco` bench at tt | schematic |
| dco | least overlap of adjacent bands | 0.533 of the fine range | `dco` bench at tt | schematic |
| dco | least overlap, ten fixed-seed mismatch samples | 0.470 | `dco` bench, mismatch at tt | schematic |
| dco | fine range and step near 1 GHz (coarse 12) | 88.6 MHz, 0.347 MHz a code | `dco` bench at tt | schematic |
| dco | drift of a fixed code near 1 GHz over 17 to 37 °C | +0.011 %/K | `dco` bench at tt | schematic |
| bias and dco | supply power near 1 GHz | 0.54 mW | `dco` bench at tt | schematic |
| dco | phase noise at 1 MHz from 1 GHz, per-period jitter | -83.6 dBc/Hz, 1.48 ps | noise step of the `model` bench at tt (impulse sensitivity and `.noise`), an estimate | schematic |
| dco | metamodel on 22 held-out samples: RMSE, σ | 2.36, 2.41 MHz | metamodel step of the `model` bench at tt | schematic |
| tdc | mean step | 28.1 ps | `tdc` bench at tt | schematic |
| tdc | first code edges (k from 0 to 1), div late and ref late | +25.6 and -24.3 ps (+0.91 and -0.86 steps) | `tdc` bench at tt | schematic |
| tdc | reference dither span | 0.91 steps | `tdc` bench at tt | schematic |
| tdc | supply power at 100 MHz | 0.33 mW | `tdc` bench at tt | schematic |
| divider | highest clock at which ratios 5 to 10 all count exactly | 2250 MHz | `divider` bench at tt | schematic |
| divider | output high time, input edge to output, power at 1 GHz and N = 10 | 2.98 cycles, 329 ps, 0.30 mW | `divider` bench at tt | schematic |
| clkbuf | duty cycle into 200 fF at 1.0 and 0.5 GHz | 50.0 and 50.0 % | `clkbuf` bench at tt | schematic |
| clkbuf | shortest output pulse with `gate` swept in 1 ps steps | 0.499 of a period | `clkbuf` bench at tt | schematic |
| clkbuf | supply power at 1 GHz | 0.60 mW | `clkbuf` bench at tt | schematic |
| loop | lock: flag up and every TDC word of the last 64 cycles within k ≤ 2 | locked, largest k 0 | `loop` bench, settling run at tt, `whelk_ctrl` restored from a saved entry | schematic TDC and bias, behavioural DCO and divider |
| loop | response to a 302 ps start error: settling, overshoot | 290 ns, 26 % | `loop` bench, settling run at tt | schematic TDC and bias, behavioural DCO and divider |
| loop | phase error of the 64 cycles before the modulation: rms, peak to peak (noiseless run, not random jitter) | 6.6 ps, 29.8 ps | `loop` bench, settling run at tt | schematic TDC and bias, behavioural DCO and divider |
| loop | transfer of a 9.85 ps (0.35-step) reference sine at 6.25 MHz: gain, phase | 0.36, -152° | `loop` bench, settling run at tt | schematic TDC and bias, behavioural DCO and divider |
| loop | model against the settling run: settling, overshoot, transfer at the sine | 17.3 %, 40.7 %, 108 % | `loop` bench at tt | model |
| loop | DCO cycles in each of ten divided periods, `clk_out` edges | 10 in every period, 102 | `loop` bench, transistor run at tt | schematic |
| loop | reference spur at 1.0 GHz, analog supply power with 200 fF | -50.3 dBc, 1.78 mW | `loop` bench, transistor run at tt | schematic |
| loop model | cold start to lock, worst over N = 5 to 10 | 32.0 µs | `model` bench at tt | model |
| loop model | relock from standby or a move, die 10 °C away | 0.43 µs | `model` bench at tt | model |
| loop model | bandwidth and peaking over N = 5 to 10, calibrated | 2.11 to 2.25 MHz, 0.88 dB | `model` bench at tt | model |
| loop model | integrated jitter 10 kHz to 50 MHz at 1.0 GHz, an estimate from simulated sensitivities | 15.8 ps (DCO white 12.2, DCO flicker 10.7, fine quantization 1.4, TDC quantization 1.2, TDC noise 0.7) | `model` bench at tt | model |
| logic | self-checking bench around the model, reset test | 0 failures of 74 checks, no unknown output | `logic` bench | model and RTL |

The same benches at the slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, -40 °C) corners, from `signoff sim` on the schematic:

| block | figure | ss | ff |
|---|---|---|---|
| dco | lowest and highest frequency | 270.1 and 1211.7 MHz | 351.1 and 2025.3 MHz |
| dco | highest frequency at ss and -40 °C | 1236.8 MHz | |
| dco | least overlap of adjacent bands | 0.527 | 0.540 |
| dco | fine step near 1 GHz | 0.189 MHz | 0.535 MHz |
| dco | phase noise at 1 MHz from 1 GHz, an estimate | -85.7 dBc/Hz | -82.4 dBc/Hz |
| tdc | mean step | 38.9 ps | 20.3 ps |
| tdc | first code edges in steps | +1.13, -1.11 | +0.97, -1.11 |
| tdc | dither span | 0.93 steps | 0.92 steps |
| divider | highest exact clock | 1600 MHz | 3150 MHz |
| clkbuf | duty cycle at 1.0 GHz, shortest pulse with `gate` swept | 49.7 %, 0.491 | 49.9 %, 0.498 |
| loop | settling run: lock, largest k of the last 64 words | locked, 0 | locked, 0 |
| loop | settling run: start error, settling, overshoot | 300 ps, 350 ns, 22 % | 300 ps, 190 ns, 36 % |
| loop | settling run: phase error of the 64 cycles before the modulation, rms and peak to peak | 12.4, 49.2 ps | 5.6, 28.5 ps |
| loop | settling run: transfer of the 0.35-step sine, gain and phase | 0.26, -125° | 0.54, -147° |
| loop | model against the settling run: settling, overshoot, transfer at the sine | 8.5 %, 3.3 %, 31 % | 47.4 %, 34.6 %, 78 % |
| loop | transistor run: DCO cycles a divided period, `clk_out` edges | 10, 102 | 10, 102 |
| loop | transistor run: reference spur, analog power | -54.6 dBc, 1.55 mW | -47.7 dBc, 2.06 mW |
| loop model | cold start, relock, bandwidth, peaking, jitter | 31.2 µs, 0.37 µs, 1.83 to 2.08 MHz, 0.69 dB, 12.2 ps | 32.0 µs, 0.47 µs, 1.85 to 1.92 MHz, 0.93 dB, 20.4 ps |

Every figure in both tables comes from one CI sign-off run (`signoff run signoff/whelk.toml` on a clean clone), which ran each bench at its corners. Every model figure is an estimate from the model, not from transistors, and every jitter figure comes from simulated noise sensitivities, not from a transient with noise. The corner crossings (slow and cold, fast and hot at low supply, and the passives against the transistors) are in `doc/corners.md`.

The whole loop on transistors takes two hours or more of ngspice a corner, so the `loop` bench signs off lock by the specification's two shorter runs. In both, `whelk_ctrl` comes up as a system would after power-up with a saved table: reset is released with `standby` high, the saved calibration and table entry are written over the register port, and `standby` falls. The settling run closes the loop on the transistor TDC and bias around a behavioural oscillator-and-divider fitted at the corner, from a 300 ps start error, and then moves the reference by a 0.35-step sine where the TDC gives the sign alone. The loop model is run on the same case and compared on both. The transistor run then puts every block on transistors for ten reference cycles, restored from the settling run's final entry with the gate open from the release. `make loop-full CORNER=tt|ss|ff` runs the whole transistor loop outside CI, and its runs at the three corners (on the first cut of the cells, before the restore) all locked. `doc/loop.md` describes the runs and records those results.

## What is not met

These figures miss their limits and are listed, with their reasons, in `signoff/pending`, which CI prints:
- The jitter estimate is 15.8 ps at tt and 20.4 ps at ff against 15 ps. The DCO's white and flicker noise set it (its phase noise is -82 to -86 dBc/Hz at 1 MHz against a -90 dBc/Hz budget), and at ff the bandwidth that would suppress it is far over the 2.5 MHz row.
- The model and the settling run differ by more than 20 % in settling time at ff, in overshoot at tt and ff, and in the transfer of the small sine at every corner. The settling run's TDC flips its sign 4 to 13 ps away from where the `tdc` deck puts it, depending on the shape of the divided edge.
- At the range crossings the TDC's first code edges leave ±15 % of a step, and in back-to-back cycles the zero window looked about twice as wide as the deck's first-cycle search (hand runs with the earlier search, `doc/corners.md`).
- The run times of one CI run add up to 280 to 310 minutes, so a 2-core machine would take about 150 minutes, over the 120-minute limit. On 8 cores it took 66 to 75 minutes, against an aim of 30.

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

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

## Tools

The project needs these tools, which the machine provides: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, CMake and a C++17 compiler. Sign-off uses `signoff`, the team's sign-off command, which judges every figure against the specification's limits in `signoff/whelk.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.
