# The DCO restarts slowly after standby

The `dco` bench's enable run starts the ring at its fixed code near 1.0 GHz with `byp` strobed for 160 ns, as the controller then did on a wake. A hand run of that step at tt on the low-noise cell (coarse 8, fine 128, `byp` held for 1 µs, schematic) read 233 MHz 200 ns after the enable and 237 MHz at 340 ns, against about 1.0 GHz settled. The 160 ns strobe could not restart the DCO, and relock and cold start rested on a DCO that was far off when the divider was released.

## Cause

While `en` was low every filtered node was pulled to a rail, the coarse ones and the fine reference alike. With the bypass closed, `psum` and `pslow` came back in about 200 ns and `nsum` and `nslow` in about 300 ns. The fine reference was powered down with `en` as well, and at the enable its one 5 µA finger charged `nd` and the 8.4 pF on `nf` from ground to 0.30 V over about 700 ns. The fine starving gates `pfast` and `nfast` followed `nf`. The loop model assumed the opposite, a filter that keeps its charge while the DCO is stopped.

## Fix

The fine reference has no enable any more (`xrs`, `xru` and `xrz` are gone). It runs with the bias, which stays on in standby, so `nf` keeps its charge and the reference costs 12 µW there. With `nf` charged, the same start at tt is within 1% after 314 ns. The coarse filters are still discharged at a start, and they take longest at the lowest bands, where the diodes slew at the smallest DAC current (584 ns at tt, coarse 1). The controller therefore strobes `byp` for 64 cycles after `dco_en` rises and waits 80 before the release, while a band change keeps 16 and 32. At a cold start `nf` has to charge once. The controller holds `byp` through the bias wait, now 200 cycles, and while parked in restore, so that `nf` charges through the bypass and not through its 1 MΩ resistor. The model clears the coarse offset at every start and follows a table of the start taken from the bench's enable run.
