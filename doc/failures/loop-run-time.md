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

## Toward two-core CI

The CI run of the low-noise DCO took 22.2 to 28.9 minutes of one thread a loop corner, against about 10 CPU minutes that a 120-minute CI run on two cores leaves the loop bench. At tt the steps took 0.5 minutes for the codes, 5.5 for the transistor pre-run of the preset entry, 1.75 for the `tdc` deck, 2.0 for the settling pre-run, 7.0 for the settling run, 4.0 for the placement pre-run and 6.3 for the transistor run. The bench now prints its own `cpu_minutes` (user and system time of the bench and every process it waited for), and five changes cut it.

1. The restore runs on a 4 GHz reference with 30 ps ramps instead of 1 GHz, so a run spends 24 ns instead of 97 ns before the release. The controller counts cycles, so its waits are the product's. The release edge keeps the 100 ps ramp of the compared edges, because with the fast ramp its buffered crossing came 50 ps early and the settling run started 250 ps late instead of 300 ps at tt.
2. The pre-run of the preset entry is replaced by the preset point, a 13 ns transistor deck that holds every pin at the preset codes from the operating point and raises `run` at 2 ns. At tt it gave 330.5 ps and 1013.12 MHz against 330.4 ps and 1013.17 MHz from the restored pre-run, in 21 to 31 s instead of 65 to 91 s. The whole transistor loop still takes its placement from a pre-run of the preset entry.
3. The `tdc` deck runs with `full = 0`, which switches off the runs that only feed the `tdc` bench's own rows. This tree's deck has no such switch yet, so it still took 74 to 124 s.
4. The settling run holds its unread `byp` pin through 50 Ω instead of a kit buffer.
5. Starting the modulation at cycle 48 was tried and dropped, because the phase measure needs 64 cycles after the step for 16 in its last quarter.

| run (`signoff sim` of the `loop` bench, schematic) | changes in | tt | ss | ff |
|---|---|---|---|---|
| `loop_tt_a`, `loop_ss_a` | 1 with a fast release edge, 3 | 13.7 | 13.8 | |
| `loop_tt_b`, `loop_ss_b`, `loop_ff_b` | 1 and 3 at tt, 1 to 3 at ss and ff | 17.1 | 13.9 | 13.0 |
| `loop_tt_c`, `loop_ss_d`, `loop_ff_d` | 1 to 4 | 11.9 | 11.0 | 12.2 |

The figures are CPU minutes from `cpu_minutes`. They move with the machine's load: `loop_tt_b` ran while other simulations kept the load near 6 on 8 cores, and every one of its steps took 30 to 100 % longer than in `loop_tt_a`. In `loop_tt_c` the settling run took 298 s, the transistor run 195 s, the `tdc` deck 86 s, the placement pre-run 58 s, the settling pre-run 27 s and the preset point 21 s, with the codes and the measurements in the rest.

The settling run is now the largest part. It takes about 160 time points a reference cycle, most of them around the rising and falling reference edges, where the TDC chain, the dither pins and the fine pins switch. Two cuts are left. The settling run carries kit buffers on the coarse, ratio and gate pins that only load wire there (10 buffers, about a tenth of its devices), and dropping them needs the pin drivers to move out of the shared deck into the bench's own include. The placement pre-run could go with a transistor run that stops at the release and places its later reference edges after a stop and alter, which the shared deck's control block does not offer yet.
