# Bringing the loop up from stand-ins to transistor cells

The loop deck was first closed on behavioural stand-ins of all five cells (`benches/standin_*.sp`) with the real controller. That run started 300.35 ps late as intended, settled in 111 ns with 23% overshoot and held lock. The cells were then swapped in as they landed.

| swap | what it broke | state |
|---|---|---|
| bias | nothing; the stand-in DCO does not read `nbias`, and the loop gave 300.1 ps, 111 ns and lock again | done |
| divider, TDC and DCO together | lock is never flagged (see below); the natural phase of the first divided edge moved from 565 ps early to 950 ps late | open, in the TDC |
| clkbuf | nothing new; with all five cells on transistors the tt run gave 300.1 ps at the start, no lock flag (same TDC), -59.4 dBc and 1.48 mW | done |

The divider was first swapped on its own, but that run was stopped when the deck changed under it, and the run time (about 75 minutes for this step) did not allow a repeat, so the divider, TDC and DCO went in together.

With those three on transistors (clkbuf still behavioural) the loop at tt starts 299.3 ps late, pulls in and holds the phase within about ±40 ps (final mean error -8 ps), but the controller never raises lock and the TDC check reads k = 3 or more on every one of the last 64 words. The TDC word is exactly `1101000000000000` (q0, q1 and q3 set) for every phase error from -60 ps to +40 ps, and near ±60 to 110 ps it reads `1111010000000000`. So the TDC has an offset of three steps with a bubble at q2, and a flat band about 100 ps wide in which only the arbiter changes. Lock needs k ≤ 2, so it can't be flagged, and the loop dithers on the sign alone with e = ±7 half steps (the dead-zone case of the design review). The divider and the DCO behaved as their benches predict: 1000.3 MHz at the preset codes and a clean count of 10.

These runs used the TDC as it stood before its launch-delay rework. A short check of the reworked cell alone (reference and divided clocks at 5 ns, the divided clock sweeping from -64 to +64 ps in 8 ps steps) reads k = 0 from -9 to +32 ps with no bubbles and k = 1 or 2 beyond, so the pedestal is gone there. The whole loop has not been rerun to the end with it.
