# Coarse filter drifted after the bypass strobe

The `dco` bench measures the coarse settling after a one-band change with `byp` strobed for 160 ns, over 480 cycles, and fails when the two halves of the record's last quarter still differ by more than a quarter of the 1% band. Every split design failed it at first, although the filtered nodes had followed their diodes well within the strobe. After the strobe the frequency crept upwards at a nearly constant rate.

| change | last-quarter drift, tt | at ss | at ss, -40 °C |
|---|---|---|---|
| 6 MΩ, 4.2 pF filters | 1.49% of the step | | |
| 1 MΩ, 8.4 pF filters | 0.81% | | |
| second 8.4 pF capacitor on `nslow` | | 0.26% | 0.55% |
| NMOS copy at twice the diode current | 0.37% | passes (161 ns) | 0.53% |

The limit is 0.25%. These rows are attempts 8 to 12 of the DCO design notes, all `signoff sim` of the `dco` bench on the schematic at the simulator's default tolerance.

## Cause

The drift came from the simulator, not from the cell. A 1.5 µs hand run of the bench's own step (tt, coarse 7 to 8 at fine 128, 160 ns strobe) with the filter nodes saved and averaged over 40 ns windows showed `pslow` falling by 0.45 mV/µs and `nslow` rising by 0.66 mV/µs after the strobe, straight through their diode voltages and without slowing. That needs about 4 nA out of `pslow` and 11 nA into `nslow`, against a static gate current of 1.04 nA into `pslow` and 0.33 nA out of `nslow`.

To find the source, both filtered nodes were held by voltage sources at their values after the step, with the ring running at 1020 MHz, and the mean source current was taken over whole cycles (the charge sampled at every rising output edge, and the slope fitted over 28 cycles). The capacitive currents of a steady ring cancel over a cycle, so what is left is a dc current into the node:

| run (tt, coarse 8, fine 128) | into `pslow` | into `nslow` |
|---|---|---|
| ring held at its operating point | +1.04 nA | -0.33 nA |
| running, reltol 1e-3 and 55 steps a cycle (the bench's settings) | -4.0 nA | +8.6 nA |
| the same with the gate current switched off in a copy of the models (`swigate = 0`) | -5.0 nA | +8.5 nA |
| reltol 1e-3, step limit halved | -1.5 nA | +2.9 nA |
| reltol 1e-3, step limit quartered | +0.6 nA | +0.3 nA |
| reltol 3e-4 | -0.8 nA | +4.2 nA |
| reltol 1e-4 | +0.5 nA | +1.0 nA |
| reltol 1e-4, step limit halved | -0.3 nA | +0.9 nA |
| reltol 1e-5 | +1.0 nA | -0.2 nA |

Switching the gate tunnelling off leaves the running current as it was, and the current moves towards the held value as the tolerance tightens. It is the Newton residue of the milliampere edge currents that the three large coarse starving gates draw through each filtered node, integrated on its capacitor. The earlier reading of a larger gate current in the running ring was wrong, and so were the fixes of the first table, which only slowed the artefact.

The ring follows `nslow` far more than `pslow`. With the nodes held as above, 1 mV more on `nslow` raised the frequency by 4.55 MHz and 1 mV more on `pslow` by 0.21 MHz. At 4.55 MHz/mV the spurious 0.66 mV/µs on `nslow` gives the 3.0 MHz/µs that the bench saw.

## Fix

The bench's settling runs (the coarse and fine steps, and the model bench's runs through the same function) now set reltol = 1e-4. The spurious current into `nslow` falls to about 1 nA, a sixth of what the tail check allows, at about twice the run time of a settling run. Attempt 12's cell then gave 0.075% at tt and 0.054% at tt and -40 °C (`signoff sim` of the `dco` bench at tt, schematic). On the final cell, the bench's coarse settling deck at tt rerun by hand at reltol 1e-5 gave 107.5 ns and a drift of 0.004%, against 109.5 ns and 0.052% at 1e-4, for 7.8 CPU minutes against about 4, so the bench's figure is converged to within a few nanoseconds.

With the artefact gone, the same run at reltol 1e-4 showed the real settling. At the end of the strobe `nslow` was still 0.65 mV (3 MHz, 6% of the step) short of its end, because `psum`, which drives the NMOS copy, was still charging the 8.4 pF on `pslow`. That error would have decayed with the filter's 17 µs, far beyond the bench's record, so the bench could not see it. The NMOS copy now runs at four times the diode current, and `pslow` carries 2.1 pF, which the ring hardly notices. Hand runs of the bench's step at tt and reltol 1e-4:

| cell | `nslow` short of its end after the strobe |
|---|---|
| attempt 12 | 0.65 mV |
| copy at four times the diode current | 0.38 mV |
| the same with 8.4 pF on `nslow` | 0.33 mV |
| 2.1 pF on `pslow`, copy at twice | 0.23 mV |
| 2.1 pF on `pslow`, copy at four times (final) | 0.10 mV |

What is left is physical. The static gate current of the NMOS starving devices (0.3 nA at tt) sets `nslow` 0.3 mV below `nsum` through the 1 MΩ resistor. The strobe removes that offset and it returns over 17 µs, so after a strobed band change the band moves down by about 0.9 MHz (2% of the step at tt) on a first-order tail, which the loop's integrator follows. Removing it would need less gate area on `nslow` or a smaller resistor with more capacitance, at the cost of flicker or MIM area.
