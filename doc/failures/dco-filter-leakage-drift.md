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

## Where the current comes from

An operating-point run of the final cell at tt (coarse 8, fine 136, `byp` low, the ring held at its mid-rail point), with a zero-volt source in series with every device terminal on `pslow` and `nslow`, gives these currents into the filtered nodes:

| device on the node | into `pslow` | into `nslow` |
|---|---|---|
| gates of the coarse starving devices (`xpc`, `xnc`), three stages | 0.376 nA each, 1.13 nA in all | -0.099 nA each, -0.30 nA in all |
| bypass switches, both devices | about 2 pA | about 2 pA |
| power-down pull-up or pull-down | 9 pA | 3 pA |
| filter resistor, towards the diode | 1.14 nA | -0.30 nA |

The static current is therefore the gate tunnelling of the large thin-oxide starving devices (about 6.5 pA/µm² of gate), and the junctions and switches add less than 1%. `pslow` sits 1.11 mV above `psum` and `nslow` 0.29 mV below `nsum`.

That static current does not explain the drift the bench sees. A hand run of the bench's step (tt, coarse 7 to 8 at fine 128, 160 ns strobe) on the final cell, with the filter nodes saved and averaged over 40 ns windows, shows `pslow` falling by 0.46 mV/µs and `nslow` rising by 0.68 mV/µs after the strobe. That needs about 4 nA out of `pslow` and 11 nA into `nslow`, opposite in sign on `pslow` to the static leak and many times the resistor currents, which stay below 1 nA. Our reading is that the gate current of the running ring, whose `vp` and `vn` swing, is far larger than at the held point. Two transients of the running ring with current probes on the gates (120 ns and 60 ns long) did not finish within ten and five minutes and were stopped, so this is not shown. The strobe also ends while `nslow` still moves by about 0.9 mV in 40 ns, and its release steps `nslow` by about 0.4 mV.

Two changes were tried on the bench's own settling run (its `dco_coarse_settle` from the sourced bench, not the whole `dco` bench), against the 0.25% limit:

| change | strobe time constant, tt | last-quarter drift, tt | at ss, -40 °C (coarse 15 to 16) |
|---|---|---|---|
| final cell | 46 ns | 0.37% | 0.46 to 0.53% (`dco` bench runs) |
| `pslow` at 0.5 MΩ and 16.8 pF, the same pole | 55 ns | 0.43% | 0.61% |
| bypass switches 24 µm in place of 6 µm | 37 ns | 0.32% | 0.47% |

More capacitance on `pslow` slows the strobe's settling more than it slows the drift, and four times wider switches shorten the strobe's time constant by only a fifth, because the diodes and the NMOS copy set most of it. Halving the resistor on `pslow` moved the band by 5 MHz at tt, so the ring moves by about 1% per mV on `pslow`.

Still not fixed. A cure has to cut the running gate current into the filtered nodes (shorter or fewer starving gates on them, which costs flicker noise) or carry several times the capacitance with a bypass driver much stronger than the diodes.
