# HBT self-heating upset the operating point

In the drift run of the slow corner at 115 C the first operating-point iteration sent NaN into the temperature limiter of the kit HBT's self-heating node. ngspice recovered by gmin stepping, but only after a singular-matrix warning on the internal base node, so the run could not be told apart from a real failure. The HBT in the bias carries a few microamps at under 1 V, so it dissipates only a few microwatts and we take its self-heating as negligible. We set `selft=0` on that instance. The same run then converges with no warning.
