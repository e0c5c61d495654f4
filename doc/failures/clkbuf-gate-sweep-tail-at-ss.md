# clkbuf gate sweep lands in the synchroniser's tail at ss

After the reset clear was added to clkbuf, the `clkbuf` bench at ss read a shortest pulse of 0.415 of a period against 0.45. It is the first pulse after an opening with the gate edge 1 ps before the opening slips by one cycle (open phase 25 ps, first rise 79 ps late, `signoff sim` at ss, schematic). At tt and ff the sweep still reads 0.499 and 0.498.

## Cause

Near its balance point the first flop is slow to resolve. A hand scan of the opening in 0.1 ps steps at ss shows sync1's output rising 340 ps after its clock edge at 0.8 ps from the balance, which puts the edge within about 150 ps of the falling clock edge on which sync2 samples it. sync2 then resolves late as well, `enb` reaches the gating NOR after `in` has risen, and the first pulse starts late. The pulse shrinks from 0.49 to 0.45 of a period over the last 0.1 to 0.2 ps before the slip, and the 1 ps grid of the sweep lands inside or outside that window depending on where the balance point falls.

The same tail was there before the clear. On the old cell the same scan at ss gives 0.456 at 0.1 ps from its balance point, which sat near 31 ps, between two grid points of the sweep, so the bench read 0.491. The clear devices add drain capacitance to the master's storage node and move the balance point to about 25 ps, just after a grid point. Doubling the master's hold loop (1.0u and 0.6u) moved the balance point to 13.9 ps and the sweep read 0.490 at ss, but the 0.1 ps scan still fell to 0.432, so that change was not kept.

## Fix

Not fixed yet. The first flop must resolve well inside half a period at ss, so that sync2 never sees a late edge. The scans point at the master's regeneration at ss, where its storage node carries the slave's 2.6 um of input gates and both data stacks.
