# Model settles faster than the settling run

With the trimmed TDC, the reference dither and the sigma-delta, the `loop` bench compares the loop model with the settling run after the same 300 ps step. One `signoff sim` at three corners, still with the bench's controller wrapper, gave settling times of 150 against 140 ns at tt, 320 against 540 ns at ss and 170 against 240 ns at ff (model against settling run), and overshoots of 29.0 against 23.1, 20.3 against 30.2 and 47.5 against 44.7 %. Only tt settling and ff overshoot were within the 20 % that the specification asks. In the settling run the phase error fell past its final value and stayed near -40 ps for about 30 cycles before it crept back, which the model did not show.

With `whelk_ctrl` in both, a hand run of the bench at tt (schematic TDC and bias, behavioural DCO and divider, build/t1) gave 320 ns and 28.7 % in the settling run. Reading each TDC word of that run against the phase error of its edge, less the reference dither of that cycle, gave two causes.

- The model started from another code. The bench restores the fine code that `benches/dco_codes.sh` gives for 1.0 GHz (111 at tt), at which the stand-in, scaled to the loop's DCO, runs at 1001.06 MHz, 3 codes above the target. The model picked its own preset from the same band (108), so it had no frequency error to integrate out, while the settling run had. That ramp is the slow tail.
- The sign of the TDC flipped at -10 ps of phase error in the settling run, against +2.9 ps in the `tdc` deck, and the first code below zero began near -35 ps of the flip. The deck drives `div` through a copy of the divider's output flop stage and driver, while the stand-in drove it from a kit buffer, and the arbiter's decision moves with the edge. The settling run's last 32 cycles before the modulation then sat 15 ps below zero, where the model sat 6 ps below.

## Attempts

1. `whelk_model settle` now restores exactly the entry that the bench restores (`--entry`). On build/t1 the model gave 170 ns and 33.0 % against 320 ns and 28.7 %, so the overshoot came within 15 % but the settling error grew from 41 % (model's own preset, 190 ns) to 47 %.
2. The stand-in drives `div` through the divider's own output stages (1.6/0.8 µm and 2.4/1.4 µm inverters) instead of a kit buffer, so the TDC sees the edge that the deck measured.

In the three-corner run (build/final/run, both changes in) the settling errors were 7.4, 8.5 and 10.5 % at tt, ss and ff (270 against 250, 350 against 380 and 190 against 170 ns, run against model), within 20 % everywhere, and the overshoot errors 37.4, 3.5 and 39.0 % (26.6 against 36.6, 21.5 against 20.8 and 35.6 against 49.5 %). Before both changes they were 7.1, 40.7 and 29.2 % and 25.6, 32.7 and 6.3 %. The new output stage did not bring the TDC to the deck's figures, though. The settling runs' own words now put the sign flip at about +13 ps at tt, +14 to +17 ps at ss and +6 to +8 ps at ff, against +2.9, +4.1 and +1.3 ps from the deck, so the flip moved by about 23 ps from the kit buffer's -10 ps at tt and overshot the deck. The decision of the arbiter follows the slope of the `div` edge closely, and the stand-in's 30 ps bridge edge into the first inverter is sharper than the TSPC flop's output.

The third attempt was not made, because one settling run at three corners takes close to an hour on the shared machine. The next step is to drive the stand-in's output through a copy of the divider's output flop (`divider_flopclear` clocked from a stand-in DCO edge), as the `tdc` deck does, or to let the `tdc` deck report the flip for the stand-in's edge as well, so that the model and the settling run see the same TDC near zero.

The CI run of the merged project, with the `tdc` deck's corrected edge search and the widened calibrations, gave settling errors of 17.3, 8.5 and 47.4 % and overshoot errors of 40.7, 3.3 and 34.6 % at tt, ss and ff. The settling runs barely moved (290, 350 and 190 ns), but the model now settles in 240, 380 and 100 ns. At ff the model took the deck's new edges (+0.97 and -1.11 steps, against +0.91 and -1.19 before), so the model's settling depends on the measured edges as much as on the sign flip, and both have to come from the edge that the loop really drives into the TDC.
