# DAC code steps settled slowly

After a fine code step upwards the DCO frequency crept towards its final value with a time constant of 3 to 4 ns, so short measurement windows read the upper end of a band several MHz low. Two effects added up.

First, switched-off current sources pulled their drains to ground, and on the next switch-on the drain had to be recharged through a switch that ends in weak inversion. Every bit now steers its current either to the summing bus or to a dump device to the supply, so the drain only moves by about 0.1 V.

Second, the fine units run at about 50 nA each in weak inversion, so the diode on their gate node `nf` gives only about 140 uS (5 uA in weak inversion) against an estimated 1 pF of gate. The remaining drain step kicked `nf` by up to 17 mV through the gate-drain capacitance, which is nearly half of the unit current, and it took about 10 ns to recover. The fine units now sit under a cascode, so their drains stay still. The cascode gate comes from its own replica stack with a small MIM capacitor, because a cascode gate shared with the `nf` diode passed the kick on to `nf` again. With both changes, after a full-scale fine step near 1 GHz at the typical corner, the frequency is within 3 MHz of its final value after two cycles and within 1 MHz after five.

The `dco` bench now measures this directly, as the time until the period-by-period frequency stays within 1 % of a 64 to 191 fine step (a step that toggles every bit, since a one-code step is below what period timing resolves). In the CI run it gave 6.3, 12.1 and 4.4 ns at tt, ss and ff (schematic), and 14.1 ns at ss and -40 °C. The project's own row asks for one reference cycle (10 ns), so ss misses. The fine reference still creeps after the step at the slow corner, where the fine units run at their lowest current. Not fixed in this cell; the row is listed in `signoff/pending`.
