# Fine DAC went backwards at its top bit

On the split DCO the fine code ran backwards across its major carry. A sweep of band 8 at tt (the `dco` bench's `measure_codes` on the schematic, seventeen fine codes) gave 1025.95 MHz at fine 127 and 1022.85 MHz at fine 128, a step of -3.1 MHz where the neighbours give +0.49 MHz a code. The loop bench's hand runs had already seen a flat stretch of gain between fine 105 and 128.

## Cause

Every fine bit had one switch of 0.5 µm by 0.13 µm between `bus` and its cascode. The top bit carries 128 units, about 60 µA at fine 255, and its switch dropped enough to pull the cascode's drain below saturation, so the bit gave about 5 % less than 128 units. The lower bits carry too little current for it to matter.

## Fix

The switches and dump switches of bits 4 to 7 now have one 0.5 µm finger for every 8 units (2, 4, 8 and 16 fingers). The same sweep on the changed cell gives 1026.76 and 1027.24 MHz at fine 127 and 128, +0.48 MHz, in line with the codes around it.

The sweep also shows that the fine gain falls across the range, from about 1.1 MHz a code near fine 0 to 0.36 near fine 255 at tt, with or without the change. That bend is not fixed (see `signoff/pending`, `dco_fine_linearity`).
