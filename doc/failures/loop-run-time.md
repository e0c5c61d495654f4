# Transistor loop runs slowly

The first run with every analog block on transistors (about 720 PSP devices in the cells and 84 in the kit buffers) advanced 16 to 20 ns of circuit time a minute, so one corner would have taken about two hours. Two things cost the time. ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present, which held the step near 11 ps although the limit is 20 ps. The default sparse solver also loaded the matrix slowly for this many devices.

The deck now restores trtol 7 with `set xtrtol=7` and selects KLU. A 20 ns test went from 51 s to 34 s with KLU alone, and with both changes the step stays at the 20 ps limit for most of the run. The closed loop then runs at 20 to 35 ns a minute, slower once the TDC and the codes are active. At tt the pre-run (0.45 us) took about 18 minutes and the main run (1.96 us) about 78 minutes, so a corner takes about 100 minutes. This is well over the half hour that the specification allows for one corner of the whole-loop run.
