# Gain calibration rejected the resized DCO at ff

After the DCO was resized for extraction margin, the `model` bench at ff stopped at the cold start: `whelk_ctrl` raised cal_fail at N = 5. The metamodel of the schematic at ff gives a fine gain of about 0.72 MHz a code in the bands near 500 MHz, 2.6 times the 0.28 MHz a code that `gain_norm` takes as its design value, and the calibration accepted 0.5 to 2 times.

The metamodels of one model bench run give the fine gain of the band that the search picks for each point:

| point | tt | ss | ff |
|---|---|---|---|
| 0.5 GHz | 0.55 | 0.38 | 0.72 |
| 0.7 GHz | 0.47 | 0.31 | 0.66 |
| 1.0 GHz | 0.37 | 0.19 | 0.58 |

(MHz a code, schematic, corner supply and temperature.) The spread is 3.8 to one, which no single design value can centre in a four-to-one window with any margin. Mismatch adds to it: in the ten fixed-seed samples of the `dco` bench at tt, the gain of each point's band lay between 0.86 and 1.14 times its nominal value (0.32 to 0.62 MHz a code in all).

The fix keeps the design value, which only sets Kp0 and Ki0 and the uncalibrated gains, and accepts the fine gain from 0.12 to 0.95 MHz a code instead of 0.5 to 2 times design. With the mismatch spread applied to the corner extremes (0.16 and 0.82 MHz a code), that leaves about 1.35 times below and 1.15 times above. The high side is the tighter because ff is already the fastest corner and its die the coldest, and the top must stay below a saturated count. The limits stay far from a dead fine DAC (D of 0 or 1 count against at least 31) and below a saturated c (D of 255 or more). At the window's ends Kp and Ki reach 9.3 and 0.15 times their design values when r and N are at their ends too, within their 20 bits and with Ki at least 529 LSBs. The logic bench cold-starts at 0.6 and 2.5 times the tt file's gain, and fails on 0.35 and 3.6 times.
