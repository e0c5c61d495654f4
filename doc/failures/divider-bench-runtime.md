# Divider testbench too slow

The first testbench ran a second copy of the divider at 1 GHz beside the ratio sweep for the power figure, and measured each ratio over two periods after a settling time. It took 350 s at tt, mostly in device evaluation at 50 steps per cycle of the fast clock, and the operating point needed gmin stepping because of the dynamic TSPC nodes.

The testbench now uses one copy. The fast test clock and a 1 GHz clock are gated into one kit buffer by kit NAND gates, switched while both are low, and each ratio is measured over one period with its change placed half a cycle after a load edge. The transient starts from zero (uic) with run low. A tt run takes about 70 s.

The frequency search repeats the ratio sequence without the 1 GHz tail, at about 60 s a run on one core. It needs 7 runs at tt (7.5 minutes), 6 at ss (about 5 minutes) and 10 at ff (8.7 minutes), because the search climbs in 200 MHz steps from the corner's row minimum and then in 50 MHz steps. The ff count is the longest since that corner counts about 37% above its row. A cap on the climb would shorten it, at the price of reporting a bound in place of the highest counting clock.

The search now starts from the first run's output delay. Across tt, ss and ff the period of the highest counting clock was 1.30 to 1.35 times the output delay (`delay_ps`), so the second run goes to 1/(1.33 delay), rounded to 50 MHz, and the search then steps by 100 MHz from the nearest failure and tries the 50 MHz between. It found the same 2250, 1600 and 3150 MHz with three search runs at each corner, against six, four and seven before. The runs use the KLU solver, which gives the same figures. A guess far off the mark only costs more 100 MHz steps, since the search still needs a failure and a pass 50 MHz apart.

