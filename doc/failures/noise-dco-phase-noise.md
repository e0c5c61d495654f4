# DCO phase noise misses its budget

The first noise bench runs on the landed DCO cell (schematic, `signoff sim` of the noise bench at each corner, codes set near 1.0 GHz) gave L(1 MHz) of -78.6 dBc/Hz at tt, -81.1 dBc/Hz at ss and -77.2 dBc/Hz at ff, against the DCO's design budget of -90 dBc/Hz. The white part alone is worth 2.1 to 2.8 ps rms of jitter in each 1 ns period. Through an ideal first-order high-pass at the 2 MHz loop bandwidth it still leaves 20 to 32 ps rms over 10 kHz to 50 MHz, so the DCO's 8 ps share of the jitter budget can't be met with this cell.

Three things add up at tt, each within 4 dB of the others at 1 MHz:

| source | L(1 MHz) at tt | main devices |
|---|---|---|
| bias and mirror flicker, common to all stages | -81.5 dBc/Hz | `xmf` and `xoc` in the bias, the summing diode `xsd` |
| stage white noise | -84.6 dBc/Hz | the PMOS starving device `xps` while the node rises, `xns` while it falls |
| mirror white noise, common to all stages | -85.5 dBc/Hz | the NMOS-side copy `xsn` and `xsnd` |

The ring is also sensitive, since its nodes slew over the whole stage delay (3 to 4 mV/ps at the crossing against a 1.13 V swing at tt), so a small charge moves the edge a long way. With q_max taken as the node capacitance times the swing, the measured ISF peaks at 4.1 and its rms is 2.2.

The cell was not changed here, because the DCO is being resized on its own branch. The bench measures whatever cell it is given, so the fixes can be judged by rerunning it. The likely fixes are the following:
- an RC filter or a MIM capacitor on the starving gates (`psum` and `nstv`), which removes the common terms above its corner,
- more current per stage at the same frequency (larger node capacitance and current together), since the white term falls as 1/(I·V),
- a lower gm/I in the starving devices (longer, so that their noise falls for the same current).

## In the loop, on the resized DCO

The model bench on the resized DCO (schematic parameters, seed 1, final calibrations, bandwidth 1.77 to 2.33 MHz over the corners) gave 15.57 ps at tt, 12.31 ps at ss and 20.25 ps at ff against the 15 ps row. The DCO's white and flicker shares are 12.26 and 10.60 ps at tt and 14.21 and 15.12 ps at ff, while TDC noise, fine-DAC and TDC quantization stay under 1.7 ps each. L(1 MHz) is -83.6, -85.7 and -82.4 dBc/Hz. The loop can't close the gap inside the bandwidth row: white frequency noise integrates to a jitter that falls only as the square root of the bandwidth, so ff would need about 1.8 times its bandwidth, and a higher damping trades a few percent of the white share against more flicker. The row stays open until the DCO's noise comes down.

## With the sign kept

Every L(f) above came from a weighting that dropped the sign of the shared path and cancelled the ring's flicker between its edges. The corrected bench gives -76.1, -77.2 and -75.8 dBc/Hz at tt, ss and ff on the resized DCO, with the bias and the shared starving path at 85 to 87% of it, as recorded in `noise-signed-weighting.md`.
