# whelk_ctrl: table fill stored each point one slot up

The table write is a registered pulse, so the entry lands one cycle after the
sequencer decides to write it. During a table fill the same decision also
moved the live point on to the next point to calibrate, and the entry was
written under the new point. In the fill bench every point held its lower
neighbour's codes, point 0 stayed empty, and the home point was overwritten
with the codes of N = 9, so the return after the fill never locked. The point
to write is now captured with the write pulse, and the fill bench checks
every entry and a move to each point.
