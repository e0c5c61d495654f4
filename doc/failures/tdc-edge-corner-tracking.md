# TDC first code edges over the corners

The first code edges (k from 0 to 1) must sit at one step from zero offset, within 15%, at tt, ss and ff. An edge lies where the first tap crosses about 45 ps (tt) after the flop clock, since the TSPC flop still takes a rising tap that late. The launch path (first-edge gate, launch delay, first stage) must therefore be longer than the clock path (last-edge gate, clock taper) by that sampling window, and the two must scale alike over the corners. Near one step the first tap moves against the clock by only 0.4 to 0.7 ps per ps of offset, because the edge gates still feel the other input and the flop clock kicks back on the tap, so any mismatch of the two paths shows up about twice as large in the edge.

The figures below come from the tdc bench's edge search on the schematic, edges in steps (plus edge and minus edge). The first two rows are hand runs of the search, and the last two are `signoff sim signoff/whelk.toml tdc` at the three corners.

| launch | tt | ss | ff |
|---|---|---|---|
| seven inverters (2u, 4u, 4.8u), no centre trim | +1.26 / -0.66 | beyond +1.53 / -0.84 | +1.23 / -0.80 |
| clock-taper copy with a trim load of 1.85u, centre trim 1u | +0.98 / -1.07 | +1.30 / -1.42 | +1.16 / -1.35 |
| clock-taper copy with a trim load of 1.69u, centre trim 0.92u | +0.88 / -0.90 | +1.16 / -1.12 | +1.05 / -1.19 |
| as above with a trim load of 1.66u, centre trim 0.91u and dither units of 0.64u (kept) | +0.88 / -0.90 | +1.13 / -1.19 | +0.91 / -1.19 |

With the inverter launch the zero window was 0.96 steps wide on each side at tt and more than 1.19 at ss, because the launch (192 ps at tt) and the clock taper (147 ps) scaled by 1.41 and 1.38 from tt to ss, and the sampling window by 1.36. The launch lines now repeat the clock taper, inverter for inverter, with gate loads in place of the flop clocks, so that part of the two paths cancels at every corner. With that copy alone the edges sat at 0.30 steps at tt and 0.28 at ss. The sampling window is then added by a trim load on the first node of each launch line. Putting it instead after the taper copy, as two inverters or as a stacked stage, gave 80 ps or more where 30 ps was needed, because the taper's slow edge drives them (edges at ±2.55 steps at tt and ±2.68 at ss with a stacked stage, hand runs).

This is not fixed. The trim moves the edges about 1.5 times as fast at ss as at tt, so the half-width of the zero window spreads from 0.89 steps at tt to 1.16 at ss, which leaves almost nothing of the ±0.15 window. The centre trim on divn (see the note on the input drivers) holds the centre within 0.03 steps at tt and ss but leaves it 0.14 steps low at ff, where the minus edge misses. In the kept design the minus edge misses at ss and ff (-1.19 steps at both) and every other edge holds. A lasting fix would make the sampling window part of the copied path, for example a flop with a sharper sampling instant, so that no added delay is needed, and would centre the edges with a delay that follows the two drivers over the corners.

The -1.19 steps of the last two rows came from an edge search that stalled 3 to 4 ps short of its resolution (see the note on the edge search). With the search fixed, the kept design reads +0.91 / -0.86 at tt, +1.13 / -1.11 at ss and +0.97 / -1.11 at ff, so every edge holds its row, with 0.02 steps to spare at ss.
