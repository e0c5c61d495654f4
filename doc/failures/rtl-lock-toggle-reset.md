# lock_detect: divided-edge toggle unknown after a levelled reset

A wrapper bench that declared its reset as 0 from time zero gave no falling
edge, so the toggle flop clocked only by div never reset and stayed unknown.
The other flops reset on the first clock edge in reset, but the unknown
toggle let lock rise and fall at random. The benches now start the reset
unknown and drive it low, which is what d_cosim presents at the start of a
run, and the loop_ctrl bench counts unknown outputs at every edge of ref.
