# TDC step spread over the corners

The first chain used plain inverters (wn 1.2u, wp 1.8u) with a series rppd of about 170 ohm in each stage and a TSPC flop input of 0.8u/0.3u on every tap. Its mean stage delay was 30.7 ps at tt, 42.0 ps at ss (1.14 V, 125 C) and 22.9 ps at ff (1.26 V, -40 C), so the slow corner missed the 40 ps ceiling of the step. A bare inverter stage spreads by about 1.93 from ff to ss against a window of exactly 2, so the chain has to sit near 28 ps at tt and the taps must load it as little as possible.

The fix was a larger stage (wn 4.8u, wp 7.2u) against a smaller flop input (0.4u/0.25u), with a 3u wide rppd of about 55 ohm in series. The stage delay then measured 38.6 ps at ss and 20.7 ps at ff in the chain delay runs, which leaves about 3% of margin at both ends. There is little room left, so any added load on the taps must be checked at ss and ff.
