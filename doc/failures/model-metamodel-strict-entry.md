# Strict entry level underfit the DCO

With terms entering only below p = 0.0015 (0.05 over the 33 candidates), the `metamodel` bench at tt chose 11 terms and gave a held-out RMSE of 4.17 MHz, with its largest error of 13.8 MHz at coarse 1, fine 215, 44.9 °C. The samples of the low bands that run hot sat well above the fit, which asked for temperature terms that 44 training samples could not push below that level. At ss and ff the same level gave 2.10 and 2.22 MHz.

The simulated samples carry no noise, so their residual is lack of fit, and a term that looks weak on an F-test is still real. The held-out third judges the fit instead. The fit now enters terms below p = 0.05 and drops them above 0.10. Refitting the same samples (schematic, `metamodel` bench in `signoff sim` at each corner) gave these held-out RMSEs:

| entry level | tt | ss | ff |
|---|---|---|---|
| 0.0015 | 4.17 MHz, 11 terms | 2.10 MHz, 11 terms | 2.22 MHz, 12 terms |
| 0.05 | 1.18 MHz, 16 terms | 0.88 MHz, 15 terms | 1.61 MHz, 16 terms |
| 0.05, degree 4 | 1.10 MHz, 22 terms | 0.88 MHz, 24 terms | 1.35 MHz, 19 terms |

Degree 4 gains little and leaves as few as 20 degrees of freedom on 44 samples, so the bench stays at degree 3. The unit test still checks exact recovery of a noisy polynomial at the strict level, and at 0.05 it checks that every true term is found and that any extra term stays within the noise.
