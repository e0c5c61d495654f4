# DCO settles slowly after its enable

The first transistor pre-run enabled the DCO from the controller one reference cycle before the release. On the schematic at tt the ring came up fast (707 ps for the first period at coarse 15, fine 119), fell to 1022 ps after about 20 cycles and was still creeping back at 1010 ps when the first divided edge came, 31 ns after the enable. The stand-in fitted to that pre-run ran 1.7% slow, and the ten-cycle transistor run drifted away from the settled state it was given.

With the enable high from the operating point (one ring node started low, as the `dco` bench does) the first period is 1017 ps and every period from the twelfth on is 1000.0 ± 0.5 ps, which is 1000.3 MHz against the 1001.0 MHz of the `dco` bench at the same codes. The transistor runs of the loop bench therefore enable the DCO from the operating point. d_cosim outputs are low at the operating point, so the enable comes from a source behind a kit buffer in those runs, as the controller would hold it in lock.

## Cause

A hand run of the bench deck with the enable rising at 5 ns (schematic with wire loads, tt, coarse 12, fine 128) showed where the creep comes from. The cascode gate `nc` was pulled to ground while disabled and then charged by the 5 µA of its replica stack into the 18 µm MIM capacitor and 371 cascode gates. It was still rising at 80 ns (0.28 V at 40 ns and 0.48 V at 80 ns, against 0.49 V settled). Until it arrived the cascodes starved the fine DAC, so the period overshot to 1025 ps near 25 ns and reached its settled 993 ps only after about 60 ns. The fine gate `nf` is the other slow node, at about 20 ns.

## Fix

`nc` is now pulled up to the supply while disabled, and the replica stack has its own enable switch at its foot, so that the pull-up draws no current. At the enable, `nc` falls to its operating point through the replica, and the cascodes conduct from the start. In the same run the period is 980 ps at 19 ns, 990 ps at 27 ns and 993 ps from 35 ns on, and the disabled supply current is unchanged (51.2 µA for the whole deck). The `dco` bench at tt gives the same bands as before the change. What is left is the charging of `nf` by its 5 µA, which would need a start-up current of its own, and the relock figures of the model should still take the first 30 ns from a transistor run of the enable.
