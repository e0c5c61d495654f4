# Low bands missed edges at the slow corner

The band sweep first gave every code pair an 8 ns window and counted rising edges after 3.5 ns of settling. At the slow corner (1.14 V, 125 C) the lowest bands run near 300 MHz, so a 4.5 ns span can hold a single edge and no period, and the sweep failed on coarse codes 0 and 1. The chunk that holds coarse codes below 8 now uses 12 ns windows, which hold at least two edges down to about 240 MHz. The faster bands keep 8 ns, which is enough above about 450 MHz.
