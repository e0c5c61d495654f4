# TDC code edges off centre from the input drivers

In the loop, ref comes through the kit's `sg13g2_buf_1` and div from the divider's own output stage, each with about 10 fF of wire. With identical input buffers on both sides, the reference path to refb was about 10 ps slower than the div path to divb at tt (124.8 against 115.2 ps from the pin, hand run of the tdc bench on the schematic), and 13 ps at ss. The first code edges sat at +35 and -18 ps at tt instead of symmetric about zero, so the mid-rise code was off centre by a third of a step.

The dither loads on refn are matched by seven loads of the same size on divn held off, so that code 0 loads both sides alike. One extra gate load on divn (0.91u/0.5u, always on) then slows the div path by the remaining skew. It was sized on the code edges at tt and ss, where it leaves the centre within 0.03 steps. The skew follows the edge rates of the two drivers and does not scale like the step, so at ff the centre is 0.14 steps low (edges at +0.91 and -1.19 steps, `signoff sim` on the schematic). If the drivers of ref or div change, this load must be sized again.

The ff edges above came from an edge search that stalled short of its resolution (see the note on the edge search). With the search fixed they read +0.97 and -1.11 steps, so the centre at ff is 0.07 steps low.
