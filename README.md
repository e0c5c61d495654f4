# whelk

whelk is a per-tile clock generator for a many-core SoC in IHP SG13G2. It is an integer-N all-digital PLL that multiplies a 100 MHz reference by N = 5 to 10, so it gives six DVFS points from 0.5 to 1.0 GHz. A flash TDC compares the reference with the divided clock, a proportional-integral filter in SystemVerilog turns the TDC word into a fine code, and a current-starved ring DCO with coarse and fine current DACs closes the loop. The loop gain is normalized on chip from the TDC step and the DCO gain, so the 2 MHz bandwidth holds over divide ratios and corners.

```
            +-------+  sign, q[15:0]   +----------------------------+  coarse[4:0], fine[7:0], en
 ref ------>|  tdc  |----------------->|  controller (rtl/)         |-------------------------+
        +-->|       |                  |  pi_filter, gain_norm,     |                         v
        |   +-------+                  |  lock_detect               |  nbias +-------------------+     +--------+
        |                              |                            |  +---->| dco: DACs + ring  |---->| clkbuf |--> clk_out
        |   +---------+  div           |                            |  |     +-------------------+     +--------+   200 fF
        +---| divider |--------------->|                            |  |              |
            | /5..10  |<-- ratio, run -|                            |  |              |
            |         |<---------------------------------------------------------------+
            +---------+                +----------------------------+  |
                                              bias (beta multiplier) --+
```

The supply is 1.2 V ±5% and the die runs from -40 to 125 °C. The circuits are hand-written ngspice subcircuits on sg13_lv devices with kit rppd resistors, MIM capacitors and an HBT.

## Results

Figures at the typical corner (tt, 1.2 V, 27 °C) unless a row names another. "schematic" means the transistor netlists simulated with junction areas and estimated wire loads, since nothing is drawn yet.

| block | figure | value | run | source |
|---|---|---|---|---|
| dco | lowest and highest frequency | 334.3 and 1452.7 MHz | `dco` bench, `signoff sim` at tt | schematic |
| dco | least overlap of adjacent bands | 0.540 of the fine range | `dco` bench at tt | schematic |
| dco | least overlap, ten fixed-seed mismatch samples | 0.447 (sample 5) | `dco` bench, mismatch at tt | schematic |
| dco | fine range and step near 1 GHz | 71 MHz, 0.28 MHz a code | `dco` bench at tt | schematic |
| dco | drift of a fixed code near 1 GHz over 17 to 37 °C | +0.020 %/K | `dco` bench at tt | schematic |
| bias and dco | supply power near 1 GHz | 0.50 mW | `dco` bench at tt | schematic |
| tdc | mean step | 27.6 ps | `tdc` bench at tt | schematic |
| tdc | k at ±3 ps, ±100 ps, ±300 ps | 1, 3, 10 | `tdc` bench at tt | schematic |
| tdc | sign change | within 3 ps of zero | `tdc` bench at tt | schematic |
| tdc | supply power at 100 MHz | 0.35 mW | `tdc` bench at tt | schematic |
| divider | ratios 5 to 10 at 1.8 GHz | exact | `divider` bench at tt | schematic |
| divider | output high time, input edge to output | 2.97 cycles, 329 ps | `divider` bench at tt | schematic |
| divider | supply power at 1 GHz, N = 10 | 0.30 mW | `divider` bench at tt | schematic |
| clkbuf | duty cycle into 200 fF at 1.0 and 0.5 GHz | 50.4 and 50.2 % | `clkbuf` bench at tt | schematic |
| clkbuf | supply power at 1 GHz | 0.55 mW | `clkbuf` bench at tt | schematic |
| loop | lock: flag up and every TDC word of the last 64 cycles within k ≤ 2 | locked, largest k 0 | `loop` bench, settling run at tt | schematic TDC and bias, behavioural DCO and divider |
| loop | response to a 303 ps start error: settling, overshoot | 220 ns, 28 % | `loop` bench, settling run at tt | schematic TDC and bias, behavioural DCO and divider |
| loop | DCO cycles in each of ten divided periods, `clk_out` edges | 10 in every period, 102 | `loop` bench, transistor run at tt | schematic |
| loop | first fine-code step after a 63 ps late edge | +3 codes (right sign) | `loop` bench, transistor run at tt | schematic |
| loop | reference spur at 1.0 GHz | -54.5 dBc | `loop` bench, transistor run at tt | schematic |
| loop | analog supply power at 1.0 GHz, 200 fF load | 1.71 mW | `loop` bench, transistor run at tt | schematic |
| loop | -3 dB bandwidth and peaking at nominal gain | 2.00 MHz, 0.89 dB | `whelk_loop_design`, linear z-domain loop | model |
| loop | bandwidth over ±20 % gain | 1.59 to 2.45 MHz | `whelk_loop_design` | model |

The same block benches at the slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, -40 °C) corners, from `signoff sim` on the schematic:

| block | figure | ss | ff |
|---|---|---|---|
| tdc | mean step | 38.5 ps | 20.2 ps |
| tdc | k at ±3 ps | 0 | 1 |
| divider | test clock at which ratios 5 to 10 all count exactly | 1.5 GHz | 2.2 GHz |
| divider | supply power at 1 GHz, N = 10 | 0.26 mW | 0.34 mW |
| clkbuf | duty cycle into 200 fF at 1.0 GHz | 50.1 % | 50.2 % |
| clkbuf | supply power at 1 GHz | 0.49 mW | 0.62 mW |
| dco | lowest and highest frequency | 296.9 and 1150.6 MHz | 353.9 and 1806.8 MHz |
| dco | least overlap of adjacent bands | 0.534 | 0.550 |
| dco | least fine range of a band near the seams | 43.5 MHz | 110.5 MHz |
| dco | drift of a fixed code over the corner ±10 °C | +0.038 %/K | -0.040 %/K |
| loop | settling run: lock, largest k of the last 64 words | locked, 0 | locked, 0 |
| loop | settling run: start error, settling, overshoot | 307 ps, 370 ns, 18 % | 299 ps, 170 ns, 49 % |
| loop | transistor run: DCO cycles a divided period, `clk_out` edges, first step | 10, 102, +3 codes | 10, 102, +3 codes |
| loop | transistor run: reference spur, analog power | -58.5 dBc, 1.48 mW | -58.0 dBc, 1.99 mW |

The DCO rows at ss and ff come from the `dco` bench in a CI sign-off run on the schematic, not from `signoff sim`. The loop rows at ss and ff come from one `signoff sim` of the `loop` bench at both corners, and a CI sign-off run gave the same figures at all three corners.

The whole loop on transistors takes about two hours of ngspice a corner, so the `loop` bench signs off lock by the specification's two shorter runs. The settling run closes the loop on the transistor TDC and bias around a behavioural oscillator-and-divider fitted at the corner, from a 300 ps start error until lock is flagged. The transistor run then puts every block on transistors for ten reference cycles, started from the settling run's final state with the divided edge about two TDC steps late. `locked` is 1 only when the settling run holds lock and the transistor run counts exactly ten DCO cycles in every divided period, drives at least 100 edges on `clk_out` and corrects the fine code with the right sign. The settling figures come from the run with the behavioural DCO and divider, and the spur and power from the transistor run. The clock output has no gate yet, so `clk_out` runs from the start of the transistor run. `doc/loop.md` describes both runs.

The rows that are not met, and the parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints. The loop model (so the model's agreement with the settling run), the controller's sequencer and calibrations, the DVFS table, standby, the logic and flow benches, the layout and the whole transistor loop as a make target are not built yet. `doc/loop.md` describes the loop bench, `doc/loop_filter.md` the filter logic, and `doc/design_review.rst` the review of the plan.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf cell a file (`bias`, `dco`, `tdc`, `divider`, `clkbuf`) and `whelk_analog.sp`, the level that wires them |
| `benches/` | ngspice decks and bench scripts, the controller wrapper for `d_cosim`, the behavioural oscillator-and-divider of the settling run, and the behavioural stand-ins used to bring the loop deck up |
| `rtl/` | the controller's SystemVerilog |
| `model/` | C++17: the measurement tool `whelk_measure` and the z-domain loop design `whelk_loop_design`, with their tests |
| `tests/` | the Icarus benches of the logic (`tests/rtl`), inputs the project writes (`tests/cases`), and files from elsewhere (`tests/fixtures`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes, the design review table and the design failures met so far |

## Commands

The tests:

    make test

The loop bench at the typical corner, the settling run and the ten transistor cycles (about 20 minutes):

    make loop-tt

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

## Tools

The project needs these tools, which the machine provides: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, CMake and a C++17 compiler. Sign-off uses `signoff`, the team's sign-off command, which judges every figure against the specification's limits in `signoff/whelk.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.
