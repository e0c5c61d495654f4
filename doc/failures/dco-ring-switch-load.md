# Oversized ring switches slowed the top band

When the ring was scaled up for lower white noise, the switches (`xpi`, `xni`) were first scaled with the starving devices, to 36 and 18 µm. The top band at ss and 125 °C then sat near 1160 MHz, against the 1150 MHz of the band plan, however much current the coarse mirror gave. The switch gates are most of a ring node's capacitance, so widening them costs more than their lower resistance gains, as the note on the wire loads of the top band found for the first cut.

Hand runs of the `dco` bench deck at fixed codes (schematic, coarse 31 and fine 255):

| switches | coarse starving (PMOS, NMOS) | top band, ss, 125 °C | top band, tt |
|---|---|---|---|
| 36 and 18 µm | 96 and 24 µm | 1158 MHz | 1598 MHz |
| 29 and 14.4 µm | 96 and 24 µm | 1402 MHz | 1939 MHz |

The narrower switches reach 1 GHz at a lower current, so the ring draws less power there and its white noise rose by 2.4 dB at tt (-93.9 against -96.3 dBc/Hz with the signed weighting). The design keeps the 36 and 18 µm switches and reaches the top band by the longer coarse starving devices (0.6 µm), which copy the diode current more faithfully at the top codes, and a higher mirror ratio.
