# Icarus reports unknowns in a concatenation that has none

In the loop_ctrl bench, `$isunknown({dout, dout_bad, dout_frozen})` was true on
some edges where each of the three vectors was fully known (Icarus 13). The
bench now tests each vector on its own.
