# Top band lost its room once the ring carried wire loads

The first cut reached 1151 MHz at ss (1.14 V, 125 °C) and 1108 MHz at ss and -40 °C with no wire inside the ring. An extracted ring runs at 0.45 to 0.8 of its schematic, so that left nothing above the 1.0 GHz row. We put the estimated wire loads of a compact cell on the schematic (3 fF on each ring node, 5 to 15 fF on the mirror gates, the DAC nets and the restorer), and the top band at ss and -40 °C fell to 838 MHz. A ring node holds only about 9 fF of its own, so each femtofarad there costs about 8 % of speed.

The figures below are from hand runs of the `dco` bench deck on the schematic with the wire loads, the top band at ss and -40 °C and the lowest band at ff and -40 °C.

| change from the first cut | top band, ss, -40 °C | lowest band, ff, -40 °C |
|---|---|---|
| none | 838 MHz | 260 MHz |
| starving devices 1.5 times wider (mirror ratio 1/2) | 1150 MHz | 468 MHz |
| as above, switches 1.5 times wider | 994 MHz | 322 MHz |
| as above, switches 0.75 times as wide | 1212 MHz | 590 MHz |
| as above, four offset units in place of six | 1181 MHz | 464 MHz |
| mirror diode halved (ratio 2/3), four offset units | 1231 MHz | 351 MHz |

Wider switches lose because their gates load the previous ring node more than their lower resistance helps. The fifth row met both rows of the band plan, but its ring stopped at tt and 125 °C (see the note on the ring stall), and its high lowest band was a sign of the same weakness. The last row is the design. It keeps the starving devices, switches and taps of the first cut and raises the mirror ratio by halving the diode, so the ring runs at a higher current density instead of on wider devices. The offset current then brings the lowest band back under the 475 MHz that the band plan allows after extraction.
