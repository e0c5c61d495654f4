# TDC bench run time

The first bench used `.tran 2p` with no maximum step, so ngspice held every step at 2 ps and took close to two minutes for 20 ns of the sweep. The step is now 10 ps with a 200 ps ceiling and trtol=1. A looser trtol cut the time in half but moved single stage delays by up to 8 ps against a 1 ps step run, which is too much for a 28 ps step, while trtol=1 stays within 0.3 ps of it.

With about 600 PSP devices every time point costs 40 to 80 ms, and a reference cycle needs 250 to 300 points for its rising and falling edges, so each cycle costs 10 to 15 s whatever its length. The operating point takes another 3 to 4 s, since it needs gmin stepping. The code edges need a search near one step, so the bench is built from short runs. The first run gives the driver skew and the step. Each edge search run is one cycle from the operating point that stops once the flops have sampled, and each side takes five or six of them to narrow 0.6 steps to 1 ps. The sweep is a single transient of eight cycles (settling, -700, -100, -3, 3, 100 and 700 ps, and 700 ps again with dither code 7). The full sweep of twelve offsets took 200 s alone and was cut to these six, since the edge search now gives the first code edges directly. The bench still takes about 5.5 minutes a corner with two corners side by side (`signoff sim` at tt and ss), which is over the aim of a few minutes. Most of it is the eleven or twelve search runs.

The edge search now needs four or five runs a side where it used seven (see the note on the stalled edge search), and the deck uses the KLU solver, which gives the same figures. Run side by side at tt on the shared machine, the old deck took 346 s of CPU and the new one 276 s. Each search run still costs about 2.5 s of netlist expansion after its `reset`, 2 s of operating point and 8 s of transient, and the eight-cycle sweep about 100 s, so the bench stays near 3.5 to 4 CPU minutes a corner in CI against the 2.5 minutes that CI on two cores needs. Changing the source offset with `alter` in place of `alterparam` and `reset` would save the expansion, but ngspice then keeps no breakpoints at the new PWL corners, which moved a 100 ps test ramp by 8 ps at a 10 ps step.


The bench now runs one transient of continuous cycles and adapts each cycle's offset while it runs, so no run starts again from the operating point. A cycle costs 6 to 7 s of CPU with the sense-amplifier flops. With `full = 1` the run has 22 cycles and took 147, 132 and 159 CPU seconds at tt, ss and ff (`signoff sim`, one corner at a time beside one other run). With `full = 0` it has 12 cycles and took 81, 75 and 85 s (hand runs of the same deck). The searches have three tests for each first edge after k = 0 and two after k ≥ 3, which is as many as these limits leave room for.
