# Coarse filter drifted after the bypass strobe

The `dco` bench measures the coarse settling after a one-band change with `byp` strobed for 160 ns, over 480 cycles, and fails when the two halves of the record's last quarter still differ by more than a quarter of the 1% band. Every split design failed it at first, although the filtered nodes had followed their diodes well within the strobe. After the strobe the frequency crept upwards at a nearly constant rate.

A hand run of the bench's step (schematic, tt, coarse 7 to 8 at fine 128) with the internal nodes saved showed why. Even at the operating point the filtered nodes do not sit at their diode voltages: with a 6 MΩ filter resistor, `pslow` sat 6.6 mV from `psum`, so about a nanoampere flows through each resistor, and more while the ring runs. We did not separate where it comes from (the gates of the large starving devices, the switches' junctions). The strobe equalizes the two nodes, and afterwards the current pulls the filtered node back towards its offset at I/C, the same rate whatever the resistor. On `nslow` that was about 0.6 mV/µs, which moves the ring by about 2 MHz/µs.

| change | last-quarter drift, tt | at ss | at ss, -40 °C |
|---|---|---|---|
| 6 MΩ, 4.2 pF filters | 1.49% of the step | | |
| 1 MΩ, 8.4 pF filters | 0.81% | | |
| second 8.4 pF capacitor on `nslow` | | 0.26% | 0.55% |
| NMOS copy at twice the diode current, so `nsum` settles within the strobe | 0.37% | passes (161 ns) | 0.53% |

The limit is 0.25%. The last row is the final cell, and the rows before it are attempts 8 to 10 of `doc/dco.md`, all `signoff sim` of the `dco` bench on the schematic. The 1 MΩ resistor also keeps the static offset near a millivolt. Not fixed at tt and at ss and -40 °C. A larger capacitor would slow the drift in proportion, at 5600 µm² of MIM for each 8.4 pF. The drift that is left is physical, not a bench artefact: after a band change the band moves by a few tenths of a percent over the filter's time constant of 8 to 17 µs, which the loop's integrator follows like a temperature drift.
