# Loop bench left the preset band behind the restore's strobe

After the low-noise DCO's restart strobe was lengthened and extended over the bias wait and restore, the `loop` bench at tt stopped in its settling run with "the controller left the preset band". Its transistor pre-run measured the DCO at 1034.5 MHz at the preset codes (coarse 8, fine 104), where the `dco` bench gives 1014.7 MHz, and the stand-in of the settling run, scaled to that figure, put the loop 50 codes below the preset. The fine code then crossed the tracking window and band tracking moved the band.

## Cause

In the transistor runs the bench holds the DCO's `en` high from the operating point, with the coarse pins held at the preset band, so that the DACs and filters start settled. The controller, however, still raised `byp` through its restore and for 64 cycles after its restart, only 64 ns on the bench's 1 GHz wake reference. During the restore the controller's coarse output is still its reset band, so the coarse diodes moved towards that band and the closed bypass carried them into the charged filter. A hand run of the tt pre-run deck with the filter nodes saved (schematic) showed `psum` falling from 0.569 to 0.493 V in the first 16 ns and `nslow` still 5 mV off its operating point when the strobe ended at 88 ns. The ring moves by about 4.5 MHz a millivolt on `nslow`, and the 1 Mohm filter takes microseconds to bring it back.

## Fix

The transistor runs hold `byp` low through 50 ohm and a kit buffer, as they hold `en` high, because the DCO never stops there and no band changes after the release. The settling run keeps the controller's `byp`. With the fix the pre-run reads 1013.4 MHz at tt and the bench locks at tt, ss and ff (one `signoff sim` of the `loop` bench a corner, schematic).
