# whelk_ctrl: time-outs carried across a move

The count of acquisition time-outs was cleared only when lock came. A loss
of lock counts as one, so a move requested during the acquisition that
followed it started the new point with one time-out already counted, and
the second time-out there raised cal_fail. The gate drain now clears the
count, so every move, fill and standby starts the next acquisition afresh.
