# Icarus counts every bit of an expression in $countones

In the edge counter bench, `$countones(dut.gray ^ gray_before)` returned 12
for two codes one bit apart (Icarus 13), and the same call on a constant gave
the right count. The bench now counts the bits of the difference in a loop.
