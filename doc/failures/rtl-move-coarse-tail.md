# A move's band step left a coarse-filter tail

A move loads the new point's band from the table, and `coarse_bypass` gave it
the 16-cycle strobe of any band change. A move from N = 10 to N = 5 steps
from band 8 to band 0, about 500 MHz. With the ss constants of the split DCO
(43.4 ns with the strobe, 11.6 µs without) the strobe leaves 2.5 % of that
step, which the filter then lets go slowly. The loop followed the tail as a
frequency ramp of about 1 MHz/µs and lagged it by 4 to 5 TDC steps. A trace
of the `logic` bench's run (the Verilated RTL around the loop model on the tt plant) shows k of 4 and 5 and a phase error near +140 ps
for 3 µs, outside the lock window of ±2 steps, so the move timed out, and the
move back to N = 10 started inside the search that followed. At tt the same
move locked early and then settled 100 ps off. The lock detector read the
error right.

A move's table load now gets the start's strobe of 64 cycles and its wait of
80, which leaves under 1 kHz of the step. The moves at ss lock with the phase
error within 30 ps, and a move's relock takes 0.48 µs longer.
`tb_coarse_bypass` checks the 64 and 80 cycles of a load, and the logic
bench's strobe check and `filter_ss_move_to_n5` fail without the change.
