# gain_norm: wide products stalled synthesis

The first gain_norm formed its numerator as a chain of 64-bit products of
KP0, N, r and C0. Yosys built full 64 by 64 multipliers before constant
folding and `synth` was still running after ten minutes. We now fold the
constants into KP0·C0 and KI0·C0 localparams and multiply them by the 20-bit
N·r, with the numerator 52 bits and the divisor 32 bits wide. Synthesis takes
seconds.
