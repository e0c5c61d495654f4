# Fine code settled slowly after a major carry

With the fine unit current raised to 1/10 of a coarse unit, the `dco` bench's fine settling (fine 64 to 191 at the band nearest 1.0 GHz) read 15.6 ns at tt against the 10 ns of one reference cycle. The frequency reached its new value within 5 ns, then crept by about 1% of the step for another 50 ns. A hand run of the same step with the internal nodes saved showed the cascode gate `nc` kicked down by 3.6 mV through the cascodes' gate-drain capacitance, since the drains of 127 fingers moved between the dump rail and `bus` at once, and then recovering with a time constant near 30 ns. A lower `nc` pinches the fine units and so the fine current, until it recovers.

The replica stack that sets `nc` now runs at four times the reference current (a wider fold `xqm` and four times the replica fingers), and the MIM capacitor on `nc` is 36 µm square. The kick's integrated error scales with the charge over the replica's transconductance, so the larger current is what counts. The same bench then gave 6.9 ns at tt.
