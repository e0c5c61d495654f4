# Waveform times repeated at the default precision

The first closed-loop run could not be measured: whelk_measure stopped with "time does not increase". wrdata prints with `numdgt` digits, and at 640 ns the time points of a 10 fs step near an edge print the same with 8 digits. The deck now sets `numdgt=15` before it writes the waveform.
