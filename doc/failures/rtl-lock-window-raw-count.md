# lock_detect: the lock window on the raw count was too wide

A cycle counted toward lock when the raw count k was at most 2. The
reference dither delays the TDC's reference by up to 7/8 of a step, so a
steady error of 2.9 steps read k = 2 for every dither code and lock was
flagged. The accepted window was about -3 to +3.9 steps, and a rule of
k <= 4 passed every bench as well.

`pi_filter` now hands out the error it decodes, with the dither added back,
and `lock_detect` counts a cycle good when that error is within +-2 steps.
`tb_lock_window` holds a TDC at a steady offset with the dither on and
fails the raw rule at +2.5 and +2.9 steps.
