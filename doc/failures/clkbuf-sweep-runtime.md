# clkbuf gate sweep too slow

The first sweep ran 9 ns transients with a 5 ps maximum step and stepped both gate edges together through one window around both sampling points. A run took about 2.5 s at tt. The flops sample a rising `gate` later than a falling one, because the master keeps its NMOS path open until `ckb` falls while its PMOS path closes as `ck` rises, and the two slip points were 57 ps apart at tt. The window then held about 150 runs, and the bench took 7 minutes a corner.

Each run now opens the gate near the second DCO edge and closes it near the fourth, so 5.6 ns is enough, with a 20 ps maximum step (50 steps a cycle at 1 GHz). Against 5 ps steps the pulse widths moved by less than 0.001 of the period and the slip points did not move. The fine pass steps each edge from 50 ps before its own coarse slip point to 30 ps after it, so the two edges share 81 runs. The bench takes about 3 minutes a corner on one core (155 to 170 s in the final runs).

For CI on two cores the deck now uses the KLU solver, which gives the same figures but saved only 3 % here (178 against 183 s at tt, run side by side), since each run spends about a quarter of its time expanding the netlist again after `reset`. A 25 ps step ceiling would have saved another 10 %, but it read the shortest pulse at ss as 0.474 of the period against 0.491, so the ceiling stays at 20 ps. The bench stays near 2.2 CPU minutes a corner in CI, just over the 2 minutes that CI on two cores needs.

