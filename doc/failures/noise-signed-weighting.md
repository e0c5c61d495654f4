# DCO noise weighting dropped the sign of the shared path

The noise bench weighted every source group by Γ·√S, Γ times the root of the group's current noise into the ring node, and added the devices of a group into one amplitude before the weighting. Both steps lose the sign of a device's transfer into the node. The starving current of the shared path flows into `ra` while it rises and out of it while it falls, and Γ changes sign between the two edges, so Γ·h has one sign on both edges and a current that speeds both edges adds up. With √S in its place the two edges cancel. Adding the devices first cancels the ring's own flicker in the same way, since the pull-up acts on the rising edge and the pull-down on the falling one. On the resized DCO (schematic) the bench reported L(1 MHz) of -83.6, -85.7 and -82.4 dBc/Hz at tt, ss and ff, and nothing in it could have shown the error.

Each device is now weighted by its own signed noise modulating function, and the devices add in power. `.noise` at each of the eight bias points gives a device's |H|²·S, and an `.ac` run of a unit current source across its drain and source gives the sign of its transfer into `ra`. A device of the shared path, the DACs or the bias reaches the three nodes coherently, each at its own phase, so its effective ISF is the sum over the nodes of Γ times its signed amplitude. The bench now checks itself: the gain that the ISF and the transfer from `bus` predict for a current drawn from the fine DAC's summing node must match a transient with 2 µA drawn from `bus` within 10%. Weighted by the magnitude of the transfer alone, the same run at ff predicts -1.8 MHz/µA against the +9.9 MHz/µA measured.

The same cells (schematic, one run of the noise bench at each corner) now give:

| corner | L(1 MHz) | of which bias and shared path | period jitter, white part | gain, predicted and measured |
|---|---|---|---|---|
| tt | -76.1 dBc/Hz | 87% | 3.15 ps | 7.93, 7.88 MHz/µA |
| ss | -77.2 dBc/Hz | 85% | 2.94 ps | 5.52, 5.37 MHz/µA |
| ff | -75.8 dBc/Hz | 87% | 3.10 ps | 9.75, 9.92 MHz/µA |

The DCO is therefore 6.5 to 8.5 dB noisier than reported, and misses the -92 dBc/Hz of the low-noise DCO by 15 to 16 dB. The summing diode `xsd`, the NMOS copy `xsn` and its diode `xsnd`, and the bias cell's output mirror (`xmf`, `xoc`, `xout`) are the loudest devices at every corner, which is what the split starving current and the filters of the redesign address.
