# Logarithmic response fitted the DCO poorly

The first fits modelled the natural log of the frequency, on the idea that supply and temperature scale the frequency and would then need no cross terms. On the 66 samples of the `metamodel` bench at tt (schematic) the held-out RMSE was 9.2 MHz with 10 terms, against 2.8 MHz with 12 terms when the frequency itself is fitted with the same candidates, samples and entry level (0.0015 at the time). At the entry level of 0.05 that the bench uses now, the final tt samples give 9.1 MHz for the log against 1.18 MHz for the frequency.

The ring frequency is close to a straight line in the DAC current (about 333 MHz at coarse 0, fine 0 and 1450 MHz at coarse 31, fine 255 in the pilot runs of the bench at tt), and the log bends that line into a curve that a cubic in the coarse code follows less well. The supply and temperature cross terms that the direct fit needs are only a few of its terms. The bench now fits the frequency directly, and `whelk_fit fit` does so unless `--response log` is given.
