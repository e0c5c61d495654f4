# TDC code memory in continuous cycles

In back-to-back 100 MHz cycles the first TSPC cell read a window of k = 0 from -44 to +36 ps at tt (step 28.1 ps), wider than ±60 ps at ss and -32 to +28 ps at ff, while the bench's first-cycle search gave about ±0.9 steps. The first edge also depended on the last code. After a cycle with k ≥ 1 it sat below 28 ps, and after k = 0 above 39 ps (design review, loop settling runs on the schematic).

## Cause

The TSPC flop left its output node floating while the clock was low and held it with a weak keeper from the output. Near the decision the precharged node only partly discharges, so the output stage settles in a fight between that level and a keeper that favours the previous value. The decision then has hysteresis, and the count that the loop sees depends on the count before.

We did not isolate the TSPC keeper on its own. What we measured is the same mechanism in the first replacement. That cell used a StrongARM latch with a NAND set-reset latch on its two outputs. The input capacitance of a NAND changes with the state of its output, so the latch node on the side that held q loads the StrongARM differently from the other side. In the hand runs below, each cycle follows the one before at 100 MHz and only the previous cycle differs.

| flop | offset, previous cycle | count read |
|---|---|---|
| StrongARM, NAND latch, no precharge of the inner nodes | -3.6 ps after k = 0 / -4.1 ps after k = 1 | 0 / 1 |
| same | +16.8 ps after k = 0 / +17.5 ps after k = 2 | 0 / 1 |
| StrongARM with inner precharge, NAND latch | -3.6 ps after k = 0 / -4.1 ps after k = 1 | 0 / 1 |
| StrongARM with inner precharge, inverters, NOR latch (kept) | -3.7 ps after k = 0 / +1.2 ps and -7.2 ps after k = 2 and 3 | 0 / 0, 0 |
| same | +13.5 ps after k = 0 / +17.5 ps after k = 2 | 0 / 0 |

These are hand runs at tt on the schematic, with the tdc bench's drivers and loads and the offsets set cycle by cycle. Without the precharge of the inner nodes the losing side of the StrongARM keeps its charge from the last decision, which is a second memory of the same kind.

## Fix

Each thermometer flop is now a StrongARM latch that compares the rising tap of a stage with the falling tap of the same stage. Its four nodes are precharged every cycle. Two equal inverters buffer its outputs into a NOR set-reset latch, so both latch nodes see the same load whatever q holds, and q keeps its value through the precharge. The arbiter flop is the same cell on the two latch nodes, which also removes the dummy flop. Nothing else in the chain, the launch lines or the arbiter holds state from one cycle to the next, because both inputs are low for at least 2.5 ns of every cycle and every node returns to its reset level then.

The StrongARM decides later than the TSPC flop. A tap pair is still taken as crossed when it crosses about 65 ps (tt) after the flop clock, which is about 2.4 steps. The flops therefore take their taps from stage 2 onwards (a stage 18 loads the last tap), and the trim loads on the first launch node were cut from 1.66u/2.49u to 1.24u/1.86u. The dither units grew from 0.64u to 0.85u to keep the span near one step behind the new input gates.

## Measured

The `tdc` bench now runs every measurement in continuous cycles (the corner notes describe how). The memory is the larger shift of the two first edges between a cycle after k = 0 and one after k ≥ 3.

The attempts below are `signoff sim` runs of the bench on the schematic, edges in steps and memory in steps. The first three used a bench version whose offsets were set by moving the DCO pulse sources, and the rest the present way of setting them. With the skew kept per search only, the minus edge after k ≥ 3 at ff read -1.20 steps from a bracket of several ps, which missed its row. Keeping the skew per side of the cycle before gave the last row, where every own row holds.

| attempt | tt edges after k = 0, memory | ss | ff |
|---|---|---|---|
| trim 1.66u/2.49u | +1.29 / -1.32, 0.065 | +1.26 / -1.39, 0.154 | |
| trim 1.08u/1.62u | +0.81 / -0.79, 0.053 | | |
| trim 1.31u/1.97u | +1.09 / -1.01, 0.017 | +1.13 / -1.12, 0.093 | +1.16 / -1.24, 0.076 |
| trim 1.31u/1.97u, present bench | +1.06 / -1.03, 0.049 | +1.07 / -1.02, 0.102 | +0.94 / -1.20, 0.152 |
| trim 1.24u/1.86u, search skew kept per search only | +0.96 / -0.92, 0.065 | +0.97 / -1.02, 0.112 | +0.90 / -1.11, 0.117 |
| trim 1.24u/1.86u, present bench (kept) | +0.96 / -0.92, 0.037 | +1.02 / -1.00, 0.038 | +1.06 / -1.04, 0.045 |

A pulse source whose delay is altered during a run loses its breakpoints in ngspice (the next corner is only scheduled from the last one), so the DCO edges of the first continuous bench landed up to 20 ps from their aim. The bench now shifts the switching point of a slow ramp with a DC source instead, and the landing follows the aim within a picosecond at tt and within 3 to 10 ps in a few cycles at ss and ff.
