# Reference spur of the loop bench raised by a misplaced start

On the low-noise DCO the `loop` bench gave a spur of -32.7 dBc at tt, against -50.3 dBc on the first DCO and the specification's -35 dBc. The same run reported a transistor start error of 474.8 ps and a first correction of +40 codes, where the bench places the first divided edge 60 ps late.

## Cause

The transistor run was placed from the natural phase of the transistor pre-run, which restores the preset entry (coarse 8, fine 105). The transistor run restores the settling run's final entry instead. The split DCO's band is bowed, and the preset for 1.0 GHz is read off the chord through fine 0 and 255, but the `dco` bench gives 1014.4 MHz at fine 105, so the loop settles 25 codes lower (fine 80). From the wake to the release the DCO runs at the restored code, 1016 MHz at the preset against 1003 MHz at fine 80, so its phase at the release and the ten cycles after it moved the first divided edge by 512 ps. The first edge landed 572 ps late, the TDC saturated (e = 33) until the filter took its first word, and the loop pulled the error in with a code step of +40 followed by steps back down to 69. That correction is the sideband. The output edges of the ten cycles wander ±160 ps about their line, and their tone at 100 MHz is 7.3 ps (`loop` bench at tt before the fix, schematic of every block).

The other suspects were checked on a hand run of the same transistor deck with the DCO's internal nodes saved (tt, schematic, original placement). With the fine code held at 80 from 51 to 101 ns, while the divider, TDC and output buffer ran, the DCO frequency stayed between 1003.21 and 1003.28 MHz in 10 ns windows, and over the four reference periods from 51 ns the 100 MHz tone of the edges was 0.04 ps on the DCO output (-77 dBc) and 0.01 ps on `clk_out` (-87 dBc). In that window `pslow` moved by less than 0.4 mV and `nslow` by less than 0.1 mV. The wake strobe left them 0.4 mV and 0.9 mV away from their diodes (`psum`, `nsum`), which at time constants of 8 to 17 µs is a negligible drift over ten cycles. The deck's supplies are ideal sources, so no supply coupling between the blocks could act in this bench.

## Fix

The bench now runs a second transistor pre-run that restores the settled entry with the output gate open, exactly as the transistor run does, and places the reference from its natural phase (725.7 ps at tt, against 213.5 ps at the preset). The first divided edge then lands 60.2 ps late, the first word the filter uses carries -36.1 ps, the first correction is -1 code and the spur is -55.8 dBc, now at 200 MHz (`loop` bench at tt after the fix, schematic of every block). At ss and ff the spur went from -39.8 to -49.8 dBc and from -38.6 to -44.1 dBc, and the settling run's figures and the bench's other rows stayed as they were. The extra pre-run costs 1.8 to 3.3 minutes of one thread a corner.

The transistor run still does not start exactly in lock. On transistors the settled code gives 1003.2 MHz, about 3 MHz above the stand-in, which interpolates the bowed band between three points. The phase error therefore ramps by about 32 ps a cycle to -99 ps before the integrator pulls it back. A hand run of the corrected deck for 30 cycles, measured by `whelk_measure spur` over each ten cycles in turn, gave -53.7, -52.7 and -51.6 dBc, each at 200 MHz.
