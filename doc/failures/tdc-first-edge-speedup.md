# TDC first edge faster near zero offset

The first-edge gates (the NOR for the rising line and the NAND for the falling one) pull their output through two parallel devices when ref and div rise together, and through one when they are apart. The last-edge NAND is slower in the same window, because its stack only conducts fully once both inputs are high. With the old input buffers (0.8u/1.2u then 2.4u/3.6u) the buffered edges took 50 to 60 ps from 20 to 80%, so the second input still moved either gate when it came 30 to 40 ps after the first. Near zero offset the chain was launched 15 to 20 ps earlier than with a large offset, and the first tap moved against the flop clock by only about 0.3 ps per ps of offset. At tt the count read 1 at every offset from -40 to +40 ps and the mid-rise code had no k = 0 window.

The input buffers are now 1.6u/2.4u and 4.8u/7.2u, which gives refb and divb edges of about 20 ps, and the last-edge NAND is twice as wide. In a separate deck of the input stage alone at tt (hand run, schematic) the first-edge delay at 20 ps of separation is then within about 2 ps of its large-offset value, against 4 to 5 ps before. The launch delay and the code edges that follow from it are in the note on corner tracking of the code edges.

A current-limiting foot under the NOR was tried in the same deck. It made the first-edge delay 15 ps longer and not monotonic in the separation (53.6 ps at 200 ps, 59 ps at 40 ps), because the wider input devices couple the late input into the output, so it was dropped.
