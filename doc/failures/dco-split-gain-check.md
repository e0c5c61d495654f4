# Noise bench gain check fails on the split starving current

The noise bench checks itself by comparing the current gain that the ISF and the `.ac` transfer from `bus` predict with a transient in which 2 µA are drawn from `bus`, and fails when they differ by more than 10%. On the first DCO, where `bus` fed the one summing diode, they agreed within 3%. On the split DCO, where `bus` feeds only the fine diode and the fine starving devices that sit in parallel with the large coarse ones, the prediction was higher than the transient in every variant we ran, and the check passed only in some.

All rows are `benches/noise.sh` on the schematic, at tt unless named, each on one variant of the design attempts in `doc/dco.md`:

| variant | codes (coarse, fine) | predicted | measured | apart |
|---|---|---|---|---|
| ring switches 24/12 µm, coarse starving 64/16 µm at 0.39 µm | 11, 93 | 2.40 MHz/µA | 2.12 MHz/µA | 12.8% |
| coarse starving 96/24 µm at 0.39 µm | 12, 177 | 1.83 | 1.61 | 13.6% |
| the same with 16 bias points in place of 8 | 12, 177 | 1.83 | 1.61 | 14.1% |
| coarse starving halved (48/12 µm), a slower ring | 12, 200 | 0.479 | 0.439 | 9.1% |
| coarse mirror ratio 7.7 | 11, 60 | 1.27 | 1.15 | 10.6% |
| coarse PMOS starving at 0.6 µm | 10, 15 | 1.53 | 1.47 | 4.1% |
| narrower switches, coarse 84/21 µm | 8, 29 | 1.72 | 1.56 | 9.8% |
| fine unit 1/10 of a coarse unit, fine starving 5.6/1.75 µm | 8, 135 | 1.25 | 1.05 | 19.2% |
| the same with 0.6 pF on `pfast` and `nfast` | 8, 135 | 1.25 | 1.04 | 20.1% |
| final cell, tt | 8, 136 | 1.076 | 0.975 | 10.3% |
| final cell, ss | 16, 202 | 0.596 | 0.527 | 13.0% |
| final cell, ff | 4, 155 | 1.257 | 1.061 | 18.4% |

## Which side is off

The bench's own transient was tested at tt on the final cell (coarse 8, 1015.2 MHz), with the bench's `noise_gain` deck rerun by hand at other drawn currents and the frequency taken from the rising edges after 4 ns:

| current at `bus` | measured gain |
|---|---|
| 2 µA drawn (the bench's run) | 0.9755 MHz/µA |
| 0.5 µA drawn | 0.9780 MHz/µA |
| 2 µA injected | 0.9845 MHz/µA |

The gain agrees within 1% over a fourfold current and both signs, and starting the edge window at 8 ns in place of 4 ns changes neither the reference nor the drawn frequency in the fifth digit, so the transient is linear and steady. As a static cross-check, an operating-point run gives 119.8 µA at `bus` at fine 255 (0.47 µA a unit), and the band's ends (948.7 and 1073.3 MHz) give 1.04 MHz/µA averaged over the whole fine range. The prediction was therefore the side that was off.

## Cause

The bench held the ring node `ra` alone at each bias point and let everything else settle to its DC state. Two parts of the split DCO do not behave like their DC state within a cycle.

The first is the charge on the starving devices' drains (`vp`, `vn`). At a held bias point with the stage's switch off, `vp` sits at the supply and the transfer of a current at `vp` into `ra` is zero. In the running ring the large coarse device's drain stores that current and hands it to `ra` at the next edge, where Γ is large. Constant currents into the inner nodes of all three stages (hand runs of the `noise_gain` deck at tt on the final cell, 1.6 µA each) show it:

| current | estimate with `ra` held alone | estimate with `vp` and `vn` held and kicked | transient |
|---|---|---|---|
| into `vp` | 0.044 MHz/µA | 0.253 MHz/µA | 0.248 MHz/µA |
| drawn from `vn` | 1.419 | 1.572 | 1.590 |

The second is the fast gate lines `pfast` and `nfast`. With `vp` and `vn` also held, the gain from `bus` fell to 0.851 MHz/µA (0.844 with 32 bias points), 13% below the transient. A current drawn from `bus` moves the fine gate lines, and the fine starving devices answer with their transconductance and with their drain charge, which changes over the cycle as they move between triode and saturation (the fine NMOS device's drain-to-gate capacitance is 15.9 fF at `vn` = 0 and 9.2 fF on the edge). That charge moves at the edges, where the inner nodes' ISF is large, and adding it by hand brought the estimate to 0.979 MHz/µA. The same estimate on the first DCO (hand run at tt, coarse 12) gave 6.95 against 7.88 MHz/µA, so it was not the whole story. With both of that cell's gate lines forced by sources in the transient, a 1 mV step on `psum` and on `nstv` moved the ring 8% and 13% more than the held-node estimate predicted (7% with 128 bias points), and we did not find the rest. Kicking the gate line itself removes the question, because the ring's answer to a kick there contains the line's own settling (its time constant is 0.1 to 0.9 ns against the 1 ns cycle), the transconductance and the drain charge along the running cycle. On the first DCO, where the starving devices and their drains are small, holding `ra` alone had hidden none of this.

The 16 bias points of the table above changed the error little because it was not in the sampling.

## Fix

The bench now holds, at every bias point, the ring node, the inner nodes of the stage that drives it, and every starving gate line whose time constant is under one cycle. Each held node has a meter, its own `.noise` run and its own ISF from charge kicks and a constant-current check. A gate line is common to all three stages, so its ISF is used once and not repeated at the stages' phases. The filtered gate lines (`pslow`, `nslow`, time constants near 10 µs) hold still through a cycle and stay free, and the charge that they move through the starving devices onto `vp` and `vn` is added from `.ac` runs with the lines held. Every source, of whatever group, is weighted by the same held nodes. The description is in `doc/noise.md`.

The gain check then agrees at every corner (schematic, `benches/noise.sh` in a `signoff sim` command bench at the codes that hold 1.0 GHz, and the same bench by hand on the first DCO of `main` before the split, with the same headers):

| cell, corner | codes (coarse, fine) | predicted | measured | apart | L(1 MHz): total, ring stages, shared path, DACs, bias |
|---|---|---|---|---|---|
| final cell, tt | 8, 105 | 0.975 MHz/µA | 0.975 MHz/µA | 0.02% | -94.2, -95.0, -103.0, -111.3, -121.4 dBc/Hz |
| final cell, ss | 16, 170 | 0.526 | 0.527 | 0.19% | -94.7, -94.9, -107.9, -116.4, -126.3 |
| final cell, ff | 4, 127 | 1.063 | 1.061 | 0.20% | -91.8, -92.9, -98.7, -108.2, -117.8 |
| first DCO, tt | 12, 110 | 7.893 | 7.880 | 0.16% | -76.0, -85.5, -80.3, -92.7, -79.1 |
| first DCO, ff | 8, 93 | 9.929 | 9.918 | 0.11% | -75.7, -85.5, -79.3, -91.3, -79.3 |

Note what the check now proves. A current drawn from `bus` reaches the ring through the held fine gate lines alone, so the check compares the lines' kicks and the static transfer from `bus` into them with the transient, much as each held node's constant-current run checks its own kicks. The weighting of the ring and inner nodes is checked by their constant-current runs (all within 2% of Γ rms). The route through the slow gate lines (the coarse diodes, their copies and the filter resistors) is checked by no transient. Its charge term moves the shared path's term by less than 0.1 dB, and an error of the size found on the first DCO's lines (up to 13% in the transfer) would move the shared path's term by up to 1.1 dB and the total by up to 0.2 dB at ff.

Against the bench that held `ra` alone, the ring stages' term rose most, because the coarse starving devices' noise now reaches the ring through the charge on their drains. At ff the total is -91.8 dBc/Hz and misses the -92 dBc/Hz of the architecture. `doc/dco.md` still gives the figures of the earlier bench. The first DCO's estimate moved by 0.08 dB at tt.

One `signoff sim` of the `model` bench at tt and one at ff (schematic, seed 1) then ran through their noise benches at codes 8 and 105 (tt) and 4 and 127 (ff), with the check 0.02% and 0.20% apart. The `dco_phase_noise` row got -94.2 dBc/Hz at tt and missed at ff with -91.8 dBc/Hz, and the loop jitter row got 5.41 ps and 8.4 ps. The model bench was not run at ss.
