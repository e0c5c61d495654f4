# Low bands missed edges at the slow corner

The band sweep first gave every code pair an 8 ns window and counted rising edges after 3.5 ns of settling. At the slow corner (1.14 V, 125 C) the lowest bands run near 300 MHz, so a 4.5 ns span can hold a single edge and no period, and the sweep failed on coarse codes 0 and 1. The chunk that held coarse codes below 8 then used 12 ns windows, which hold at least two edges down to about 240 MHz, and the faster bands kept 8 ns.

The sweep then ran in short stretches of coarse codes (see the note on the bench run time). The first stretch, coarse 0 to 3, had 12 ns windows with 2 ns of settling, which held two edges down to 200 MHz. Every later stretch took its window from the last frequency of the stretch before it, with room for three periods after the settling time. The lowest band at ss and -40 °C is 246.5 MHz. Every code pair now runs from its own operating point with a stop time from an estimate of its own frequency (note on the bench run time), so the low bands no longer need windows of their own.
