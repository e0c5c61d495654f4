# Divider top count limited by the bit 2 decrement at ss

The `divider` bench search counts every ratio exactly up to 1600 MHz at ss and miscounts from 1650 MHz. A hand run of the bench deck at 1650 MHz and ss printed the counter state after each edge and showed the count going 5, 4, 7 where 3 was due, so bit 2 failed to clear on the borrow.

The timings of that run (ss, 606 ps period) give the path. The internal clock edge that enters state 4 is followed by `b0n` rising 191 ps later (TSPC clock-to-output), `mo` falling after another 112 ps, `dec2n` rising after 114 ps and `d2` falling after 84 ps. `d2` then settles only 106 ps before the next internal clock edge, and the input stage of the bit 2 flop can charge its first node only while the clock is low, through two series PMOS devices. That node was still low when the clock rose.

Widening that input stack (1.6u and 1.2u in place of 1.0u and 0.8u) did not move the limit, since the extra load slowed `d2` by about as much as the stronger stack gained (hand run, still failing at 1650 MHz at ss). The design was left unchanged, because 1600 MHz clears the 1450 MHz row at ss by 10%. The next step would be a stronger `mo` and `dec2n` pair on the decrement, or a decrement that feeds the mux from the flops' early `qb` outputs alone.
