# Metamodel samples took too long

The first sample runs gave each sample a stop time of 4.3 estimated periods with a 1.25 margin on both the time step and the stop time, and measured two periods after the first. At tt a sample then took about 345 time points at 3.4 Newton iterations each, about 4.5 s of CPU, so 66 samples would have needed about 5 minutes against the 4 minutes a corner that the `model` bench allows for the fit. The operating point is a small part of it (about 0.25 s a sample). We tried nodesets from a pilot operating point and `option noopiter` as well, and they saved about 0.2 s a sample together.

The time goes into the transient, so the transient was cut. In a 12 ns hand run on the schematic at tt (coarse 16, fine 128) the first period read 1034.0 MHz and the second already 1035.3 MHz against a settled 1035.2 MHz, so one period after the first is measured. The stop time is 3.3 estimated periods and both margins are 1.15. A sixth pilot at the other end of the supply range gives the estimate a supply term, and the estimate then lies within 4% of every sample at tt, 6% at ss and 8% at ff. The bench now takes 174 to 192 s of CPU a corner for 66 samples, with at least 53 time steps a cycle.

The kit buffers on the fifteen DC pins then took about 30 % of the sample run. Each pin is now held through 50 ohm alone, and the 66 samples at tt took 115 to 119 s of CPU against 158 to 163 s with the buffers, run side by side on the loaded shared machine. KLU made no difference to this deck. The fit moved by about 0.02 % (see the metamodel results), which was enough to move the model's peaking at tt (see the note on the model's bandwidth scatter).

