# Loop bandwidth rises at low N when the fine code is only rounded

The model's bandwidth run on the Verilated `whelk_ctrl` at tt (provisional
parameters, seed 1, reset value of CONTROL, so the fine-code sigma-delta off)
gave 4.82 MHz at N = 5, 4.08 MHz at N = 6 and 3.11 MHz at N = 7 against the
2 MHz ±25% row, while N = 8 to 10 stayed between 2.13 and 2.46 MHz.

The normalized Kp halves from N = 10 to N = 5, to about 0.25 fine codes a half
step. A modulation below half a TDC step then moves the unrounded code by a
fraction of one code, and rounding turns the proportional path into a
threshold. The loop corrects in whole codes when the threshold is crossed,
which acts as a higher gain for small signals. With the rounding switched off
in the model (`--fine-quantization off`, the DCO driven by the filter's
unrounded code) the same run gave 2.28 to 2.52 MHz at every N, which confirms
the cause.

The fix is the filter's own first-order sigma-delta on the fine code (CONTROL
bit 4). With it on, the run gave 2.28 to 2.48 MHz and at most 0.83 dB of
peaking over N = 5 to 10, and the integrated jitter at 1.0 GHz fell from 8.60
to 7.31 ps. The sigma-delta resets to off, so a product run leaves the row
unmet unless the controller comes out of reset with it on, or the bring-up
writes it. `whelk_model bandwidth` and `jitter` take `--sigma-delta on|off`.
