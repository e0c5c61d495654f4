# TDC edge search stalled at 3 to 4 ps

The first code edges were found by halving an interval of pin offsets (div against ref at the TDC pins), and each run set its source offset from the skew that the first run measured at zero offset. Near an edge the TDC's first stages load the div pin as they decide, so the pin offset there trails the source offset by 1.5 to 2 ps and does not follow it one for one. Each run then landed about 1.8 ps short of the middle it aimed at. The interval stopped shrinking at 3 to 4 ps, and every side used all seven runs of its search. Where all runs landed on the same side of the edge, one end of the interval stayed at 1.3 steps, and the edge was reported halfway between the real edge and that end. This happened on the ref-late side at ss (pin offsets -35.6 to -42.3 ps, all reading 0) and gave -46.4 ps, or -1.19 steps.

Correcting the source offset by the last landing error did not help, because the pin offset moved back and forth by a picosecond between runs whose source offsets differed by one. The search now halves the interval of source offsets, which nothing in the TDC can move, and reports the middle of the pin offsets of the two runs that bracket the edge. It stops at 1 ps of source offset after four or five runs a side.

| corner | old search, plus / minus (steps) | new search, plus / minus (steps) |
|---|---|---|
| tt | +0.882 / -0.897 | +0.910 / -0.864 |
| ss | +1.134 / -1.195 | +1.133 / -1.110 |
| ff | +0.909 / -1.186 | +0.969 / -1.110 |

Both columns are `signoff sim` runs of the `tdc` bench on the schematic. The ref-late edge at ss and ff was the reason for the three attempts in the note on edge tracking over the corners, and with the search fixed it lies inside its row at every corner.
