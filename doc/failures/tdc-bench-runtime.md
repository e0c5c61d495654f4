# TDC bench run time

The first bench used `.tran 2p` with no maximum step, so ngspice held every step at 2 ps and took close to two minutes for 20 ns of the sweep. The step is now 10 ps with a 200 ps ceiling and trtol=1. A looser trtol cut the time in half but moved single stage delays by up to 8 ps against a 1 ps step run, which is too much for a 28 ps step, while trtol=1 stays within 0.3 ps of it.

Most of the time goes into the edges of each cycle, so the full sweep of 74 reference cycles took about 8 minutes a corner. The bench now sweeps 12 offsets after one settling cycle, coarse out to saturation and fine around zero, and takes the step from the tap crossing times rather than from code boundaries. It runs in a little over 2 minutes a corner on a loaded machine with the pseudo-differential chain, which has about twice the devices of the single chain.
