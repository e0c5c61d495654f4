# TDC first edge faster near zero offset

The first-edge gates (the NOR for the rising line and the NAND for the falling one) pull their output through two parallel devices when ref and div rise together, and through one when they are apart. Near zero offset the chain is therefore launched 15 to 20 ps earlier than with a large offset, which is more than half a step. Sharper input buffers (2.4u/3.6u) and a light load on the gates did not remove it, since most of the effect comes from the gates' own drain capacitance and the slow tail of the second input.

This is not fixed. At tt the first code boundary falls below 3 ps (k = 1 at both ±3 ps), while the boundaries further out sit where the launch delay puts them. A launch whose delay does not depend on the second edge, for example a first-edge latch that is set by either input and whose output stage sees only one input at a time, would remove it.
