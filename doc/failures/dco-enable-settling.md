# DCO settles slowly after its enable

The first transistor pre-run enabled the DCO from the controller one reference cycle before the release. On the schematic at tt the ring came up fast (707 ps for the first period at coarse 15, fine 119), fell to 1022 ps after about 20 cycles and was still creeping back at 1010 ps when the first divided edge came, 31 ns after the enable. The stand-in fitted to that pre-run ran 1.7% slow, and the ten-cycle transistor run drifted away from the settled state it was given.

With the enable high from the operating point (one ring node started low, as the `dco` bench does) the first period is 1017 ps and every period from the twelfth on is 1000.0 ± 0.5 ps, which is 1000.3 MHz against the 1001.0 MHz of the `dco` bench at the same codes. The transistor runs of the loop bench therefore enable the DCO from the operating point. d_cosim outputs are low at the operating point, so the enable comes from a source behind a kit buffer in those runs, as the controller would hold it in lock.

The slow part is most likely the fine reference: `nc` sits on an 18 µm MIM capacitor and `nf` on 116 fine fingers, and both are charged by currents of a few microamps after power-down pulled them to ground. The nodes were not probed. A wake from standby restarts the DCO at its stored code, so the same creep will add phase error at every wake, and the relock figures of the model must take it from a transistor run of the enable.
