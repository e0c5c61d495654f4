# TDC first code edges move with temperature

The first code edges (k from 0 to 1) must lie at one step from zero offset within 15%. At the crossings of the corner ranges they miss at three of the four: the window between them is too narrow at ss and -40 °C and too wide at ff and 125 °C with 1.14 V. Sorted by temperature, the `tdc` bench gives:

| corner | process, supply, temperature, passives | step | plus edge | minus edge |
|---|---|---|---|---|
| ss_cold | ss, 1.14 V, -40 °C, wcs | 36.7 ps | +28.0 ps (+0.76) | -25.8 ps (-0.70) |
| ff_wcs | ff, 1.26 V, -40 °C, wcs | 20.4 ps | +18.6 ps (+0.91) | -22.1 ps (-1.09) |
| ff | ff, 1.26 V, -40 °C, bcs | 20.3 ps | +0.91 | -1.19 |
| tt | tt, 1.2 V, 27 °C | 28.1 ps | +24.8 ps (+0.88) | -25.2 ps (-0.90) |
| ss | ss, 1.14 V, 125 °C, wcs | 38.9 ps | +1.13 | -1.19 |
| ss_bcs | ss, 1.14 V, 125 °C, bcs | 38.8 ps | +44.0 ps (+1.13) | -46.4 ps (-1.20) |
| ff_hot_low | ff, 1.14 V, 125 °C, bcs | 25.8 ps | +32.4 ps (+1.26) | -32.8 ps (-1.27) |

The crossing rows come from `make crossings` and the tt, ss and ff rows from `signoff sim` of the same bench. All are on the schematic with estimated wire loads.

The cause is temperature. From ss_cold to ss_bcs only the temperature and the passives change. The step grows by 6% (36.7 to 38.8 ps), but the edges move from about 27 to 45 ps, or 65%. At 1.14 V the inverter chain is close to its temperature-flat point, so the step hardly moves. The edges are set by the sampling window of the TSPC flops and by the trim load added to the launch lines to match it (see the note on the TDC first code edges over the corners). Both slow down with heat much more than the chain does. The passives matter less. The wcs rppd in the chain stages moves the minus edge at ff from -1.19 to -1.09 steps.

We did not change the circuit, because the cell is still being measured in other runs. The fix we propose is the one that the corner note leads to. The sampling instant must come from a flop that samples sharply, for example a sense-amplifier flop or a TSPC flop whose first node is precharged, so that no trim delay has to stand in for a sampling window. The launch and clock paths are then exact copies of each other, and the remaining centre offset can be trimmed with one chain stage's worth of load, which follows the step over temperature. Whatever the change, it has to be checked at ss_cold and ff_hot_low as well as at tt, ss and ff, since those two bracket the spread.

At ss_cold the bench reads the arbiter low at +3.6 ps, while at every other crossing it has flipped by +1.3 to +4.1 ps. The bench's sweep has no point between +3.6 and +100 ps, so we ran the bench deck by hand at ss_cold with the later sweep cycles moved to +10, +20, +30 and +50 ps. The arbiter flips between +3.6 and +10.6 ps, below the first code edge, so the mid-rise code stays monotonic there.

## Code edges in continuous cycles

The same hand runs show a larger problem. The bench finds the code edges in a single cycle that starts from the operating point, while the loop runs one cycle after another at 100 MHz. In the bench's sweep, which does run cycle after cycle, the count stays at zero far beyond the searched edges:

| corner | searched edges | offsets in the sweep with k = 0 | k at -100 and +100 ps |
|---|---|---|---|
| tt | -25.2, +24.8 ps | every one from -49.1 to +51.0 ps | 2, 2 |
| ss_cold | -25.8, +28.0 ps | every one from -49.5 to +49.0 ps | 1, 1 |
| ss_bcs | -46.4, +44.0 ps | every one from -1.4 to +49.2 ps | |

These come from hand runs of the `tdc` bench deck on the schematic, with the sweep's cycles moved to ±10, ±20, ±30 and ±50 ps and the edge search left out, and the k at ±100 ps from the bench's own sweep points. So in continuous cycles the window with k = 0 is at least ±1.7 steps wide at tt, twice what the edge search finds, and the rows on the first code edges do not hold the code that the loop sees. This fits the loop runs, where the whole transistor loop at ss showed a central code about 1.8 steps wide. The bench should search the edges in a cycle that follows at least one earlier cycle at 100 MHz, and the edge trims have to be set again from that search. We did not change the bench or the cell.

The cell and the bench have changed since. The memory and its fix are in the failure note on the TDC code memory in continuous cycles, and the crossings of the new cell are in the corner notes.
