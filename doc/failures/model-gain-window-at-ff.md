# Gain calibration rejects the resized DCO at ff

After the DCO was resized for extraction margin, the `model` bench at ff stopped at the cold start: `whelk_ctrl` raised cal_fail at N = 5. The parameter file written by that run (metamodel of the schematic at ff) gives a fine gain of about 0.70 MHz a code in the bands near 500 MHz, 2.5 times the 0.28 MHz a code that `gain_norm` takes as its design value. The calibration accepts 0.5 to 2 times, so it rejected the band, as it must for a dead or runaway fine DAC.

The resize moved the fine step at 1 GHz from 0.28 to 0.35 MHz at tt and from 0.43 to 0.53 MHz at ff, and the low bands are steeper still. Over the corners and the six points the fine gain now runs from about 0.15 MHz (ss, near 1 GHz) to 0.7 MHz a code (ff, near 500 MHz), a spread of about 4.7, which no single design value can centre in a four-to-one window.

Not fixed yet. The likely fixes are a design value per point (the gain is calibrated and stored per point already), or a fine DAC whose step tracks the band current less steeply. Until then no model row is measured at ff.
