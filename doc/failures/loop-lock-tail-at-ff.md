# Settling run at ff ends without its lock flag

On the sense-amplifier TDC, with lock judged on the dither-corrected error within ±2 steps, the `loop` bench's settling run at ff ended with `lock` low (one `signoff sim` at ff), while tt and ss locked, and the CI run of commit a30b82d gave the same. The settling run has the TDC and bias on the schematic and a behavioural DCO and divider. The ten transistor cycles (schematic) counted, drove and corrected right.

## Cause

The start error of 300 ps is 14 steps at ff (step 20.9 ps). The loop overshoots by 133 % into the saturated negative side and climbs back slowly: the error words (half steps) run from -33 at cycle 7 to -3 by cycle 45, and the gear shift to the tracking gains comes at cycle 67 with the error still near -1.4 steps. After it the integrator moves about 0.0013 codes a cycle, so the error stays between -0.5 and -2.5 steps to the end of the run (mean -1.4 steps over the last 64 words), and a dithered word beyond -2 steps every ten to twenty cycles restarts the lock count. The raw count rule that the window replaced (k ≤ 2) took those words as good and flagged lock. The loop model of the same run gives a 130 % overshoot, and the model's wake to N = 5 at ff also finds no lock flag, so both point at the loop's gain at ff rather than at the TDC.

## Fix

Not fixed. The loop gain at the locked code is off its design because the split DCO's fine gain falls about threefold across the fine range while the gain calibration takes its mean (own item `dco_fine_linearity`), which also gives the low bandwidth at ss and ff. `whelk:spec:lock` stands in `signoff/pending` for ff.
