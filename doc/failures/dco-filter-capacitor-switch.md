# Filter capacitor switch added white noise

The first cut of the split DCO cut its two coarse filter capacitors off while disabled, through an NMOS and a PMOS switch (4 and 8 µm), so that they kept their charge in standby. The switch sits in series with the capacitor, and at 1 MHz the capacitor's reactance (about 19 kΩ at 8.4 pF) is far below the 1 MΩ filter resistor, so the switch's on-resistance noise reaches the starving gates nearly in full. On the noise bench of the time (schematic, tt, one run at coarse 25) the two switches gave 3.2 and 1.2 pA/√Hz into the ring node at 1 MHz, more than the filter resistors themselves (2.7 and 1.7 pA/√Hz).

The capacitors are now tied to the supply and to ground directly. While `en` is low the filtered nodes are pulled to the rails with the diode nodes, so the ring still stops at once, and the `byp` strobe that the controller raises with `dco_en` recharges them on wake.
