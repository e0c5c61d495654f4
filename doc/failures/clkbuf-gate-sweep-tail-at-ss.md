# clkbuf gate sweep lands in the synchroniser's tail at ss

After the reset clear was added to clkbuf, the `clkbuf` bench at ss read a shortest pulse of 0.415 of a period against 0.45. It is the first pulse after an opening with the gate edge 1 ps before the opening slips by one cycle (open phase 25 ps, first rise 79 ps late, `signoff sim` at ss, schematic). At tt and ff the sweep still reads 0.499 and 0.498.

## Cause

Near its balance point the first flop is slow to resolve. A hand scan of the opening in 0.1 ps steps at ss shows sync1's output rising 340 ps after its clock edge at 0.8 ps from the balance, which puts the edge within about 150 ps of the falling clock edge on which sync2 samples it. sync2 then resolves late as well, `enb` reaches the gating NOR after `in` has risen, and the first pulse starts late. The pulse shrinks from 0.49 to 0.45 of a period over the last 0.1 to 0.2 ps before the slip, and the 1 ps grid of the sweep lands inside or outside that window depending on where the balance point falls.

The same tail was there before the clear. On the old cell the same scan at ss gives 0.456 at 0.1 ps from its balance point, which sat near 31 ps, between two grid points of the sweep, so the bench read 0.491. The clear devices add drain capacitance to the master's storage node and move the balance point to about 25 ps, just after a grid point. Doubling the master's hold loop (1.0u and 0.6u) moved the balance point to 13.9 ps and the sweep read 0.490 at ss, but the 0.1 ps scan still fell to 0.432, so that change was not kept.

## Fix

Both flops now sample on the rising edge of `in`. sync1 has a whole period to resolve before sync2 takes its output, and sync2 launches on the rising edge, so its output has half a period before the latch opens and a whole period before the NOR needs the enable. The old cell gave sync1 half a period, and at ss its clock to output alone is about 400 ps of the 500 ps. The flops and the latch are unchanged, and so is the load on `ck` and `ckb`.

The sampling point stays on the rising edge, so the sweep keeps its gate edges at 1.25 and 3.25 ns. Its runs now end at 6.6 ns and count pulses from 2.6 ns, because the first and the last pulse come one period later and the start-up state takes a period longer to flush.

| corner | shortest pulse (of a period) | open and close slip (ps) | `clk_out` high after `en` falls | pulses after the restart | CPU time |
|---|---|---|---|---|---|
| tt | 0.499 | 27, -37 | 0.44 ns | 0 | 83 s |
| ss | 0.496 | 36, -53 | 0.62 ns | 0 | 83 s |
| ff | 0.498 | 20, -23 | 0.32 ns | 0 | 112 s |

These are `signoff sim` of the `clkbuf` bench at each corner (schematic). The CPU time was 70 s at ss before the change. The pullup-width fault still fails the gate sweep row (0 at tt).

A hand scan of the opening at ss, with the closing held at -100 ps and the bench's own pulse rule, reads 0.4967 of a period at every point. In 0.1 ps steps from 30.0 to 36.0 ps, sync1 crosses half the supply 529 ps after the rising edge of `in` that it samples at 30.0 ps and 796 ps after it at 35.5 ps, and the opening slips between 35.5 and 35.6 ps. In 0.01 ps steps from 34.60 to 35.60 ps, the last point before the slip (35.57 ps) has sync1 crossing at 982 ps. In 0.001 ps steps over that last 0.01 ps, sync1 crosses at 1002 and 1029 ps, after the next rising edge of `in`, on which sync2 samples it, and the first pulse still starts on time. From 35.573 ps on, the opening is taken one cycle later and the pulse reads 0.4969.

The change adds one DCO period to the gate's latency in both directions. A closing gate now ends the last pulse at most 2.5 periods and about 0.44 ns after its edge. In the ss sweep at 1 GHz, a closing just after the slip ends it 2.94 ns after the midpoint of the gate source edge, against 1.93 ns on the old cell. At the lowest band at ss (305 MHz) that is about 8.6 ns, and about 11 ns at 236 MHz, the lowest band over the corner crossings. The controller waits four reference cycles (40 ns) after it lowers `gate` before it stops the DCO or moves its codes, so at least 29 ns of that wait is left.
