# Divider load select too slow

The mux select that loads N at terminal count was first made by a NAND of A and the synchronised run, with a second gate for its complement, each driving four mux gates. At 2.0 GHz and tt the select reached the mux 385 ps after the clock edge, and the loaded bits reached the counter flops about 30 ps after the next edge. The divider miscounted (ratios of 8 and 15 in place of 5 to 10) at 2.2 GHz tt and 1.7 GHz ss.

The select now has a flop of its own, clocked with the counter, whose D input is the same condition one cycle earlier (state 2 decoded, or run not yet seen by the first synchroniser flop), made by one OAI21 gate. Its outputs drive the mux directly through a wider output stage, which removes two gate delays from the path. After the change the divider counts every ratio at 2.2 GHz tt and 1.6 GHz ss. At 1.7 GHz ss it still miscounts, now on the decrement path of bit 2.
