# Divider output high for less than two cycles

The first cut set the output flop in states 1 and N, which is exactly two input cycles from edge to edge. Measured at half the supply, out was high for only 1.95 cycles at tt and 1.94 at ss, because its rising edge leaves the output stage through a stack of three NMOS devices and its falling edge through a single PMOS, and the two delays differ by about 25 ps at 1.8 GHz.

We now hold the output flop high in states 1, N and N-1 with a second flop behind A, so out is high for three cycles (2.96 measured) and the two-cycle minimum no longer depends on edge balance. At N = 5 the low time is two cycles.
