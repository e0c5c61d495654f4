# Divider clock-to-out delay varied with clock rate

In a plain TSPC flop the output-stage node floats while the clock is low. On the output flop this node was pushed above the supply by coupling from the precharging node and then shared charge with the pull-down stack, so its level at the next edge depended on how long the clock had been low. The delay from the input edge to the rising edge of out was 308 ps at 1.8 GHz and 271 ps at 1 GHz at tt, and the first edge after the run release was 12 ps later than the following ones.

The flops that hold the output, A and the run synchroniser now carry a weak long-channel keeper (0.22/0.5 um) on that node, which also keeps them clear with the clock stopped. This reduced the difference to about 8 ps inside the flop (112 ps at 1.8 GHz and 104 ps at 1 GHz from the internal clock to the output node at tt). It has not been removed entirely.
