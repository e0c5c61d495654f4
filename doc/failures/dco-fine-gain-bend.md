# Fine gain of the split DCO falls across the fine range

On the low-noise DCO the loop model's bandwidth fell below its 1.5 MHz row at ss (1.22 to 1.41 MHz) and at the low end at ff (1.38 MHz), and at ff a wake to N = 5 found no lock flag. All three were met on the first DCO.

## Cause

A sweep of band 8 at tt (seventeen fine codes by the `dco` bench's `measure_codes`, a hand run on the schematic) gives 1.1 MHz a code near fine 0, 0.5 near fine 100 and 0.36 near fine 255. The controller's gain calibration counts at fine 0 and 255 and so takes the mean gain, and the loop's gain at the code where it locks differs from it by up to about two times either way. Our reading, not yet checked with the node voltages, is that the fine starving devices share `vp` and `vn` with the much larger coarse devices, which hold those nodes close to the rails, so the fine devices run in triode and their current grows more slowly than the fine diode's.

## Fix

Open (`signoff/pending`, `dco_fine_linearity`, and the rows `bandwidth_low` and `relock`). Two repairs are possible: a fine path whose starving devices stay saturated, or a gain calibration that counts on either side of the preset rather than at the ends of the range.
