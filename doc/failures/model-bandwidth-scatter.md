# Model bandwidth and peaking move with small changes of the fit

When the metamodel deck dropped the kit buffers on its DC code pins, the fit at tt moved by about 0.02 % (held-out RMSE 2.354 to 2.360 MHz, bias 0.146 to 0.166 MHz), and the model's calibrated peaking went from 1.38 to 1.71 dB, over the 1.5 dB row. Swapping the two inputs that changed at the same time separates them. All four are `whelk_model bandwidth` runs at tt with seed 1 on the parameters that the `model` bench wrote:

| metamodel deck | TDC edges | bandwidth, least to greatest (MHz) | peaking (dB) |
|---|---|---|---|
| buffered pins | old search | 2.13 to 2.69 | 1.38 |
| buffered pins | new search | up to 2.72 | 1.34 |
| pins through 50 ohm | old search | up to 2.54 | 1.71 |
| pins through 50 ohm | new search | 2.18 to 2.55 | 1.78 |

The peaking at one ratio jumps by 0.4 dB (N = 5: 1.38, 1.33, 1.71, 1.78) and the bandwidth at another by 0.3 MHz (N = 8: 2.69 to 2.43), while the uncalibrated figures move by 0.2 dB and 1 %. The cause was not traced. A shift of 0.2 MHz in a 1 GHz band may move the calibrated gain by a code, the band that the loop settles in, or the instants at which the noise and dither act, and each would read as a different loop. Until it is traced, the bandwidth and peaking rows carry a scatter of about ±0.2 dB and ±0.15 MHz at tt.

This is not fixed. The faster deck is kept, since both decks are as true to the cells, and the rows stay pending. The model's bandwidth measurement should average over several seeds, or its calibrated gain should be reported with it, before a row on it can be judged within 0.3 dB.

The cause turned out to be the loop's own noise in the bandwidth run. With the measured DCO noise the fitted gain at a tone held as much of the loop's noise as of its response, so a small change in the inputs reshuffled the noise and moved the peaking. The bandwidth run now measures every tone against an unmodulated twin of the loop with the same seeds (failure note on the model's bandwidth under noise). In the CI run that followed, the rows read 2.11 to 2.25 MHz and 0.88 dB at tt, 1.83 to 2.08 MHz and 0.69 dB at ss and 1.85 to 1.92 MHz and 0.93 dB at ff (model), all met, and they are off the pending list.
