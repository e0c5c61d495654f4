# Corners and crossings

whelk is signed off at three corners, in which process, supply, temperature and the passives all sit at the same end of their ranges. The specification's ranges (1.2 V ±5%, -40 to 125 °C, and the kit's process and passive corners) also allow mixes that none of the three covers, and a block can be at its worst in one of them. So each block's shortest bench is also run, once and outside CI, at four crossings of the ranges.

| corner | process | supply | temperature | rppd, MIM, HBT | what it stands for |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 °C | typical | typical corner |
| ss | ss | 1.14 V | 125 °C | wcs | slow corner |
| ff | ff | 1.26 V | -40 °C | bcs | fast corner |
| ss_cold | ss | 1.14 V | -40 °C | wcs | slow and cold |
| ff_hot_low | ff | 1.14 V | 125 °C | bcs | fast and hot at the low supply |
| ss_bcs | ss | 1.14 V | 125 °C | bcs | slow transistors with fast passives |
| ff_wcs | ff | 1.26 V | -40 °C | wcs | fast transistors with slow passives |

The first three are the locked corners. The crossings are set in `signoff/crossings/crossings.toml`, which includes `signoff/whelk.toml` and adds only the four corners, so the benches and rows are the ones that CI runs.

## Running the crossings

    make build
    DCO_JOBS=1 make crossings JOBS=2

This runs the `dco`, `tdc`, `divider` and `clkbuf` benches at the four crossings, two runs at a time. `DCO_JOBS=1` keeps the `dco` bench from running two of its decks side by side, so that no more than two ngspice runs are live. On the present cells the run took 112 CPU minutes (6745 s of user and system time) and 61 minutes of wall time. `signoff sim` exits non-zero at the end, because some rows miss.

Note that signoff applies the rows that `signoff/whelk.toml` keeps to one corner at every crossing as well. The `dco` bench therefore also runs at -40 and 125 °C at each crossing for the top-band row, which costs eight extra runs and gives the table further down. The divider rows for tt and ff are read against the crossings too and print as missed at the slow crossings. Those are not misses. The divider is held to 1.1 times the crossing's own DCO top, as at the locked corners.

## Results

Every figure is from the schematic with estimated wire loads. The DCO rows, and the divider's target row that follows the DCO top, are from the low-noise DCO: the crossing columns from one `signoff sim` of the `dco` bench alone at the four crossings (`DCO_JOBS=1 signoff sim signoff/crossings/crossings.toml dco --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 3`, 58 CPU minutes with the runs at -40 °C), and the tt, ss and ff columns from `signoff sim` of the `dco` bench at each corner on the same cell. The divider rows come from `make crossings` on a cell that has not changed since, and the clkbuf rows from the cell before its reset clear was added and its second flop moved to the rising edge. On the present clkbuf the gate sweep reads 0.499, 0.496 and 0.498 of a period at tt, ss and ff (`signoff sim` of the `clkbuf` bench, schematic), and its crossings have not been rerun. For those rows, the crossing columns come from `make crossings` on the present cells, and the tt, ss and ff columns from `signoff sim` of the same bench versions that made the crossing columns, before the block benches were shortened, so the two sides compare like with like. The TDC rows come from the present cell and bench, as the TDC section below says. The overview gives the figures of the current benches from the CI run. A dash marks a figure that those runs did not give. Misses are in bold.

| block | figure | row or budget | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| dco | lowest frequency (MHz) | at most 500 | 383.2 | 305.3 | 462.9 | 259.6 | 438.1 | 342.0 | 387.2 |
| dco | highest frequency (MHz) | at least 1000, and 1150 on the ss side | 1726.9 | 1218.3 | 2362.9 | 1265.5 | 1906.1 | 1257.2 | 2186.9 |
| dco | least overlap of adjacent bands | at least 0.25 | 0.405 | 0.483 | 0.388 | 0.468 | 0.362 | 0.438 | 0.398 |
| dco | drift of a fixed code near 1 GHz (%/K) | within ±0.1 | +0.040 | +0.037 | +0.033 | -0.027 | +0.066 | +0.032 | +0.033 |
| bias and dco | supply power near 1 GHz (mW) | | 1.55 | 1.41 | 1.73 | 1.56 | 1.39 | 1.51 | 1.64 |
| tdc | mean step (ps) | 20 to 40 | 28.0 | 39.4 | 20.9 | 37.0 | 26.4 | 39.3 | 20.9 |
| tdc | first code edge after k = 0, div late (steps) | 0.85 to 1.15 | +0.96 | +1.02 | +1.06 | **+1.26** | **+0.70** | +1.02 | +1.02 |
| tdc | first code edge after k = 0, ref late (steps) | -1.15 to -0.85 | -0.92 | -1.00 | -1.04 | **-1.22** | **-0.78** | -1.00 | -1.09 |
| tdc | first code edge after k ≥ 3, div late (steps) | 0.85 to 1.15 | +1.00 | +1.06 | +1.10 | **+1.34** | **+0.55** | +1.06 | +1.04 |
| tdc | first code edge after k ≥ 3, ref late (steps) | -1.15 to -0.85 | -0.96 | -1.01 | -1.08 | -1.08 | **-0.73** | -1.01 | **-1.16** |
| tdc | memory of the first edges (steps) | at most 0.15 | 0.037 | 0.038 | 0.045 | **-** | **-** | 0.039 | **-** |
| tdc | sign flip from the centre of the k = 0 window (steps) | within ±0.15 | +0.08 | +0.05 | +0.03 | **+0.21** | -0.05 | +0.05 | +0.10 |
| tdc | reference dither span (steps) | 0.85 to 1.15 | 0.97 | 0.97 | 0.95 | 1.09 | 0.93 | 0.98 | 0.94 |
| tdc | supply power at 100 MHz (mW) | | 0.36 | 0.31 | 0.41 | 0.31 | 0.35 | 0.31 | 0.41 |
| divider | highest clock at which ratios 5 to 10 all count exactly (MHz) | 1.1 times the DCO top | 2250 | 1600 | 3150 | 1550 | 2550 | 1600 | 3150 |
| divider | 1.1 times the DCO top at that corner, either temperature (MHz) | | 1943 | 1392 | 2599 | 1392 | 2169 | 1475 | 2406 |
| divider | output high time (DCO cycles) | at least 2 | 2.98 | - | - | 2.94 | 2.99 | 2.96 | 2.97 |
| divider | input edge to output (ps) | | 329 | - | - | 476 | 294 | 462 | 243 |
| divider | supply power at 1 GHz and N = 10 (mW) | | 0.30 | - | - | 0.25 | 0.29 | 0.26 | 0.34 |
| clkbuf | duty cycle into 200 fF at 1.0 GHz (%) | 45 to 55 | 50.0 | 49.7 | 49.9 | 49.6 | 49.7 | 49.7 | 49.9 |
| clkbuf | shortest output pulse with `gate` swept in 1 ps steps (of a period) | at least 0.45 | 0.499 | 0.491 | 0.498 | 0.491 | 0.497 | 0.491 | 0.498 |
| clkbuf | supply power at 1 GHz (mW) | | 0.60 | - | - | 0.53 | 0.55 | 0.53 | 0.67 |

The `dco` bench also runs each crossing at -40 °C for the cold top-band row. For ss_cold and ff_wcs that is the crossing itself, and the runs repeat its figures. The other two give two more points on the low-noise DCO.

| corner and temperature | lowest (MHz) | highest (MHz) | least overlap |
|---|---|---|---|
| ff_hot_low at -40 °C | 448.0 | 1971.8 | 0.405 |
| ss_bcs at -40 °C | 302.4 | 1341.1 | 0.438 |

The lowest band of the whole set is at ss and -40 °C (259.6 MHz), and the top band is lowest at ss and 125 °C (1218.3 MHz). Both are inside their rows. The largest drift is at ff_hot_low (+0.066 %/K), inside its ±0.1 budget. Earlier DCO runs at 125 °C on the first DCO are not repeated here.

## What each crossing meets

| crossing | meets | misses |
|---|---|---|
| ss_cold | every DCO row and budget (top 1265.5 MHz against the 1150 MHz room), the divider (1550 against 1392 MHz), clkbuf, the TDC step and dither span | the TDC first code edges (+1.26 and -1.22 steps after k = 0, +1.34 after k ≥ 3), the memory, which no bracket held, and the sign flip (+0.21 steps from the centre) |
| ff_hot_low | every DCO row and budget, the divider (2550 against 2169 MHz), clkbuf, the TDC step, dither span and flip | every TDC first code edge (+0.70 and -0.78 steps after k = 0) and the memory, which no bracket held |
| ss_bcs | every DCO row and budget, the divider (1600 against 1475 MHz), clkbuf and every TDC row | nothing |
| ff_wcs | every row and budget of the four blocks but two TDC rows | the TDC minus edge after k ≥ 3 (-1.16 steps) and the memory, which no bracket held |

The DCO, the divider and the clock buffer hold at every crossing with room to spare. The divider is slowest at ss_cold, where it still counts to 1550 MHz, 14% above 1.1 times that crossing's DCO top.

The passives move the DCO through the bias cell's rppd resistors, which set the DAC current. At ff the wcs passives put the bands 17% lower at the bottom and 10% lower at the top than the bcs passives of the ff corner, and at ss the bcs passives put them 14% and 6% higher than the wcs passives. Every band row keeps its room, but the bands spread wider over the corners than the three locked corners show (236.5 to 2025.5 MHz over the whole set). The TDC feels the passives through the rppd resistors in its chain stages, and the divider and clkbuf do not feel them at all.

## The TDC at the crossings

The TDC rows above come from the present cell, whose flops are StrongARM latches reset every cycle (failure note on the TDC code memory in continuous cycles). The tt, ss and ff columns are `signoff sim` runs of the `tdc` bench, and the crossing columns one `signoff sim signoff/crossings/crossings.toml tdc --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2` of the same bench (583 CPU seconds for the four). The other blocks were not run again, so their columns are the earlier `make crossings` run.

The bench measures everything in continuous 100 MHz cycles, one transient for the whole run. Before each cycle it sets the offset through a DC source that moves the switching point of the DCO ramp, and it reads the offset back at the TDC pins. Each first edge is bisected twice, once in cycles that follow a cycle of k = 0 and once in cycles that follow one of k ≥ 3 (±150 or ±350 ps), and the memory is the larger of the two shifts. The sign flip is bisected in the cycles of k = 0 that serve as history for the first search. The bench also writes `tdc_table.txt`, with the count and sign of every measured cycle and two rows 0.5 ps either side of every code edge. Those edges are placed from the tap timing of the same cycles. A flop reads 1 when its tap pair crosses before a delay tau after the flop clock, every cycle's count bounds tau from both sides, and each edge lies at a cycle's offset plus its tap's distance from tau. The bench prints the spread of those bounds and the cycles whose count the edges do not reproduce (`table_tau_spread_ps`, `table_mismatches`). At tt, ss and ff the spread is 0.5 to 1.3 ps, no cycle disagrees, and the table's first edges lie within 2.7 ps of the bisected ones.

The memory is printed only when both searches after k ≥ 3 were bracketed from both sides within 0.15 steps of the first result. A dash in the table marks a crossing where they were not, because the edge lay outside that range or because the divider copy landed a test outside the interval. Either way the row fails there.

The first code edges still move with temperature at the low supply, now the other way round. Cold, the window is too wide (+1.26 and -1.22 steps at ss_cold), and hot it is too narrow (+0.70 and -0.78 at ff_hot_low). At the full corners and ss_bcs the edges hold. The StrongARM's decision point, about 2.4 steps after the flop clock, and the trim load on the first launch node that stands for it do not follow each other over temperature at 1.14 V. A launch delay that copies the decision itself, such as a StrongARM in the launch line that fires on the launch edge, would be the next thing to try. This stands in `signoff/pending` (`tdc_edges_crossings`).

## Stall margin of the lowest codes

A current-starved ring can stall at mid-rail. At that point both switches of each stage conduct and the starving devices set the current, so a stage's gain comes from its switch alone, degenerated by its source node. If the three stages together have too little gain there, the mid-rail point is stable. The ring may still run from a hard start, but a kick such as a code step can leave it stopped. Some sizings that were tried for the DCO failed in exactly this way at their lowest codes (see the failure note on the ring stalled at the lowest codes).

We measure the margin at coarse 0 and fine 0, where the ring has the least current. `benches/dco_stall.sp` starts the bias cell and the DCO from their operating point with the ring at mid-rail, kicks ring node `ra` with 15 aC (a few mV), and compares the largest `ra` to `rb` swing 2 to 8 ns after the kick with the one 24 to 30 ns after it. The ring starts when the later swing is the larger, or reaches a quarter of the supply. A `.control` loop then moves two things.

- Current. Extra diode fingers, each the size of the bias cell's own reference finger, are placed on `nbias`, so that every DAC unit and starving device carries 4/(4 + n) of its nominal current. The times of the run are stretched by (4 + n)/4, since the ring slows in proportion. The loop doubles n until the kick dies, then bisects to about 6%. The current margin is the nominal current over the lowest current at which the kick still grows.
- Supply. At the nominal current the supply is bisected to 5 mV between 0.4 V and the corner's supply. Here the kick must reach a quarter of the supply within 30 ns. In a first version of the deck, which only asked the kick to grow, the kick neither grew nor died within the run at 0.41 to 0.49 V, so growth alone could not tell a running ring from a stalled one there. The supply margin is the corner's supply less the lowest supply that passes.

The loop checks its own rule in every run on four known signals with the same windows (a kick that grows, one that dies, a full swing that holds and one that collapses), and stops with an error if any is read wrongly.

    make dco-stall JOBS=2

runs the deck at tt, ss, ff and ss_cold (`STALL_CORNERS` sets the list). It takes the corners' headers and netlists from a setup-only run of the `loop` bench, as `make loop-full` does. On the present cells it made 83 runs in 25 CPU minutes (1488 s) and 15 minutes of wall time, two corners at a time. The figures are from the schematic with estimated wire loads.

| corner | current margin | share of nominal current, lowest that starts and highest that stalls | lowest supply for a prompt start | supply sag |
|---|---|---|---|---|
| tt (1.2 V, 27 °C) | 62.8 times | 0.0159, 0.0154 | 0.680 V | 0.52 V |
| ss (1.14 V, 125 °C) | 42.8 times | 0.0234, 0.0223 | 0.650 V | 0.49 V |
| ff (1.26 V, -40 °C) | 20.8 times | 0.0482, 0.0460 | 0.660 V | 0.60 V |
| ss_cold (1.14 V, -40 °C) | 104.8 times | 0.0095, 0.0092 | 0.905 V | 0.235 V |

The present ring has a wide margin at its lowest codes. The starving current would have to fall at least 20 times, at ff and -40 °C, before the mid-rail point turns stable. That is also where one of the rejected sizings stalled. At ss_cold the supply is the tighter side. The ring needs 0.905 V there to start within 30 ns, which is still 0.235 V below the 1.14 V end of the supply range. Once the DCO is drawn, the same target should be run on its extraction, because the rejected sizings that stalled had more capacitance on the switches' source nodes, and wiring adds to it.
