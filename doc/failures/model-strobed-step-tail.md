# The model's strobed band step keeps a tail of the move

With the coarse constants that the model bench fitted at tt, ss and ff (91.8, 167.3 and 67.1 ns with the strobe, 12.7, 20.4 and 13.7 µs without), the logic bench's moves from N = 10 to N = 5 and back find no lock flag within 10 µs at any of the three corners (cases `filter_tt_move_to_n5` to `filter_ff_move_to_n10`, model). The cold starts at N = 10 and the wakes pass at every corner, and the same moves pass with a 20 ns bypass constant.

## Cause

The engine moves the band to first order, with the fast constant while `dco_byp` is high and the slow one after it, toward the band that its table gives. The 160 ns strobe then leaves exp(-160/τ) of the step, 17.5 % at tt, 38 % at ss and 9 % at ff. A move between N = 10 and N = 5 crosses 15 bands (about 500 MHz), so 46 to 190 MHz are still to come after the strobe, and they decay over 13 to 20 µs, far beyond the 5 µs relock time. A wake restarts at the band that the filter held, so it has nothing left to settle.

The cell does not do this. Its strobed step is S-shaped and reaches 99 % of the change at the end of the strobe by 149 to 155 ns (failure note "Band tracking in lock loses lock behind the coarse filter"). The single exponential of the fit puts its final value 13 to 15 MHz beyond the record and overstates the constant, and the engine then applies that constant toward the table's band instead of the fit's final value. The model bench's own cold-start and relock runs use the same constants. Run by hand on the logic bench's tt file with each corner's two fitted constants put in, `whelk_model relock` stops on the first move or wake that finds no lock flag within 2000 cycles at all three corners, and `whelk_model coldstart` raises `cal_fail` at N = 8 at ss.

## Fix

The fit now asks what the controller meets rather than what the strobe looks like inside. `whelk_measure coarse-tau` takes the settled frequency from the strobed record's last quarter, as the settle figure does, reads the share of the step still to come in the strobe's last 20 ns, and picks the first-order constant that leaves that share there. The share is not read below the scatter of the settled spans or 0.1 %. On the records of the model bench runs that gave the constants above, this gives 39.7, 43.4 and 21.7 ns at tt, ss and ff (shares 2.3 %, 3.2 % and -0.2 %, the last read at the floor), and slow constants of 9.9, 11.6 and 11.6 µs against the new settled values.

The six move cases also had a fault of their own. They asked for N = 5 and N = 10 with a table that held only the cold start's point, so the controller had no stored codes to load. With the filter made instant (both constants zero) they still found no lock within 10 µs. They now fill the table first, as the 20 ns cases do. With the fill and the old constants the six moves still miss, and with the fill and the new constants the logic bench passes all 103 checks at tt (`signoff sim signoff/whelk.toml logic --corner tt`).
