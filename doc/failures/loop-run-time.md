# Transistor loop runs slowly

The first run with every analog block on transistors (about 720 PSP devices in the cells and 84 in the kit buffers) advanced 16 to 20 ns of circuit time a minute, so one corner would have taken about two hours. Two things cost the time. ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present, which held the step near 11 ps although the limit is 20 ps. The default sparse solver also loaded the matrix slowly for this many devices.

The deck now restores trtol 7 with `set xtrtol=7` and selects KLU. A 20 ns test went from 51 s to 34 s with KLU alone, and with both changes the step stays at the 20 ps limit for most of the run. The closed loop then runs at 20 to 35 ns a minute, slower once the TDC and the codes are active. At tt the pre-run (0.45 us) took about 18 minutes and the main run (1.96 us) about 78 minutes, so a corner takes about 100 minutes. This is well over the half hour that the specification allows for one corner of the whole-loop run.

Two changes cut the run since. The controller wrapper now holds the DCO off while the gains are computed, and the main run stops 125 reference cycles after the first compared edges. The idle steps are cheaper than we hoped, though, because every PSP device is still evaluated at each 20 ps step. With the DCO held off the tt pre-run still took 14 minutes on a loaded machine (26,500 steps, about 32 ms each), and a `signoff sim` of the loop at tt ran past the bench's 60 minute time-out, so the bench now allows 100 minutes. A quick comparison over 60 ns at tt showed where the time goes: bias, DCO and clkbuf alone took 20 s, adding the divider took 65 s, and the whole loop deck took 117 s. The TSPC divider, whose flops all switch at the DCO rate, costs more than the ring itself.

The loop bench no longer runs the whole transistor loop. As the specification allows when a corner would take over 30 minutes, a settling run on the transistor TDC and bias with a behavioural oscillator-and-divider and a ten-cycle run on all the transistors stand in for it (see the loop notes). Even the settling run is slow, because the TDC chain needs about 120 time points around every reference cycle at about 40 ms each, so a reference cycle costs 4 to 8 seconds. Two choices keep the whole bench near 20 minutes a corner. The gains are preset from the z-domain design tool, so no run spends the 43 normalization cycles. The settling run stops 110 cycles after the start error, and in the `loop` bench runs (schematic TDC and bias, behavioural DCO and divider) lock was flagged 70 to 74 cycles after the release at tt, ss and ff, so about 36 cycles of margin are left.

## With whelk_ctrl in the runs

The runs now bring up the product controller by a restore from reset held in standby (see the loop notes), which takes 33 reference cycles from the reset release to the release of the divider. The target for the whole bench is 18 CPU minutes a corner, so that CI ends within 120 minutes on two cores, against 26 before the change. Three attempts were made.

1. The reference runs at 1 GHz until the release. At 100 MHz the restore and the wake hold would have added 330 ns to the transistor pre-run and to the transistor run, about 20 minutes each at the 3.5 to 6 s a nanosecond that the transistor deck takes. With the fast edges they add 33 ns.
2. The release edge itself is the last fast edge, and the first compared edge the first slow one, which takes another 20 ns off each transistor run.
3. The codes run one `dco` deck at a time, so the bench keeps to one core. This saves no CPU time.

In one `signoff sim` of the `loop` bench at three corners side by side (build/final/run), on a machine with a load of 9 to 10 on 8 cores, ss took 48 minutes of wall time and tt 53, with ngspice getting about 0.85 of a core, and the three corners used 122 CPU minutes in all (7293 s user, 32 s system), about 41 a corner. The settling run alone took 22 minutes, the transistor run 10 to 11, the `tdc` deck 7 and the transistor pre-run 4 to 5. The target of 18 CPU minutes is missed by more than a factor of two. The settling run is the largest part: it now runs 128 compared cycles, 18 more than before, for the modulation comparison, and the 33 fast edges of the restore cost as much TDC activity as slow ones. The bench's time-out is 75 minutes.

The next steps are in the settling run: fewer time points at each TDC edge (the chain takes about 120 at 40 ms), one pre-run instead of two by measuring the stand-in's natural phase from its own parameters, and a restore with fewer writes.
