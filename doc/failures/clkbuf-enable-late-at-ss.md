# clkbuf enable reached the gating NOR late at ss

The first gated clkbuf took its synchroniser clocks from the input inverter (0.9u/0.5u) through two unit-sized inverters, used 0.8u/0.5u data stacks in the C2MOS flops, and buffered the latch output twice before the gating NOR. At tt and ff the `clkbuf` bench found no short pulse, but at ss (1.14 V, 125 C) the clocks lagged `in` by 160 ps (`ck`) and 240 ps (`ckb`), and the enable needed about 570 ps from the falling edge of `in` to reach the NOR. It arrived after the next rising edge, so the first pulse after an opening started up to 65 ps late and `min_pulse_share` fell to 0.43 in the coarse pass of the sweep (schematic, `signoff sim` of the `clkbuf` bench at ss).

We widened the flop data stacks to 1.6u/1.0u, let the latch storage node drive the NOR directly (which removes two inverters from the enable path), and sized the input stage (1.6u/0.8u) and the clock inverters (2.0u/1.0u and 2.4u/1.2u) for a fan-out near 4 and 2. A hand run of the bench deck at ss with node timings shows the enable settling more than 140 ps before the next rising edge in normal operation, and in the `clkbuf` bench at ss the shortest pulse is 0.491 of the period, found 1 ps before the opening slips by one cycle (against 0.495 for the same pulse with the gate edge 5 ps earlier). The extra delay there is the first flop resolving slowly, and it is the part of the margin that a finer phase step would eat into.

The input stage now loads the DCO with about 2.4 um of gate, near 1.7 kit buf_1 inputs, against 1.4 um before.
