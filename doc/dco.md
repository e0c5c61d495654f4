# DCO

The DCO is a three-stage current-starved ring whose starving current comes from two current DACs: a 5-bit coarse DAC with a fixed offset, and an 8-bit fine DAC. Unlike the first DCO, the two currents never meet. Each stage (`dco_stage`) has two PMOS and two NMOS starving devices in parallel on its inner nodes `vp` and `vn`: a large pair for the offset and coarse current, and a small pair for the fine current. The coarse current reaches its pair through a slow rppd/MIM filter, and the fine current reaches its own pair through a small, fast mirror.

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V nominal |
| `nbias` | in | gate of the DAC unit cells, from the `bias` cell (5 µA a finger) |
| `en` | in | high runs the ring and its DACs; low stops the ring and draws no DAC current |
| `byp` | in | high closes the bypass of the slow filters, so that a band change or a wake settles fast |
| `c0`..`c4` | in | coarse code, binary |
| `f0`..`f7` | in | fine code, binary |
| `out` | out | ring output through the restorer, full swing |

## Why the starving current is split

A current that starves all three stages speeds both edges of every stage, so its noise is weighted by the dc value of the impulse sensitivity function (ISF), and its flicker noise is upconverted in full. In the first DCO every DAC and mirror current passed one summing diode and one NMOS copy, and the bias, the DACs and that shared mirror gave 85 to 90% of the phase noise. The shared gates can't simply be filtered, because a pole low enough to help at 1 MHz breaks the fine code's settling within one 10 ns reference cycle.

So the current is split by speed. The offset and coarse current carries about 90% of the starving current but only changes on a band change, where the controller can wait 320 ns. It passes a diode and a low-pass filter with its pole between 9 and 45 kHz, which removes the noise of the bias, the coarse DAC, the diode and its copy above the pole. The fine current must settle within a cycle, so it has no filter, but it is a small share of the total, and its mirror devices are sized for low noise at their current.

## Coarse path

The offset (three units) and coarse DAC currents sum at `cbus` and flow through the enable switch `xec` into the PMOS diode `xsd` (node `psum`). A copy `xsn` at four times the diode current, driven from `psum` itself, feeds the NMOS diode `xsnd` (node `nsum`), so that `nsum` follows a band change within the strobe. Each diode node passes a 1 MΩ rppd (`xsrp`, `xsrn`) to its filtered node, `pslow` or `nslow`, which carries the gates of the three coarse starving devices and MIM capacitance: 16.8 pF to ground on `nslow` (`xscn`, `xscm`, pole near 9 kHz) and 2.1 pF to the supply on `pslow` (`xscp`, pole near 45 kHz with the gates). Each stage's coarse starving device carries 8.8 times the coarse DAC current while it switches, about 1.5 mA at the top code.

The two filters are unequal because the ring follows `nslow` far more than `pslow`. With both nodes held by sources and the ring running at tt near 1.02 GHz (coarse 8, fine 128), 1 mV more on `nslow` raises the frequency by 4.55 MHz, and 1 mV more on `pslow` by only 0.21 MHz. The noise of the PMOS path therefore hardly counts, and a small capacitor on `pslow` lets `psum`, which also drives the NMOS copy, settle within the strobe.

The filter resistor's own noise is filtered by the same capacitor, and at 1 MHz its voltage noise is 4kT/(R(2πfC)²), so a larger R·C² is better. We stopped at R = 1 MΩ because a current of about a nanoampere flows into each filtered node, and it sets the node off its diode by I·R. At the held operating point it is the gate tunnelling of the three large starving devices (1.13 nA into `pslow`, 0.30 nA out of `nslow` at tt), and the switches and junctions add a few picoamperes. At R = 6 MΩ `pslow` sat 6.6 mV from `psum` at tt.

Both filters are bypassed while `byp` is high by transmission gates (`xsbp`/`xsbq` and `xsbn`/`xsbr`, 6 µm each). With the bypass closed, `psum` and `pslow` are within 0.1 mV of their end about 70 ns after the step at tt, and `nsum` and `nslow` follow them. At the end of the 160 ns strobe at tt, `nslow` is within 0.1 mV (0.45 MHz) of its diode. Seen in the frequency, a band change at tt (coarse 7 to 8, the `dco` bench's step) goes from 80% to 20% of the step left in 39 ns and is within 1% of its end 110 ns after the edge. At ss the same takes 61 ns and 150 ns. Band tracking in lock wants a few nanoseconds, which a bypass driven from the diodes can't give, because the diodes must charge the filter capacitors through their own 1/gm of a few kilohms. Wider bypass switches help little (attempt 14).

The strobe also removes the I·R offset of the gate current, and the offset returns over the filter's time constant. Only `nslow` matters here. Its 0.3 mV at tt, less the 0.1 mV that the strobe leaves short, moves the band down by about 0.9 MHz (2% of a band step) over 17 µs after every strobed band change, which the loop's integrator follows as it would a temperature drift. An unstrobed band change, as band tracking makes it, moves through the filter as a first-order ramp to the same final value, with the small, faster `pslow` term in the opposite sense. In a hand run of the bench's band change at tt with `byp` held low (reltol 1e-4), `psum` and `nsum` stepped at once, `nslow` rose at 0.79 mV/µs and `pslow` fell at 3.3 mV/µs, and the frequency rose steadily at 2.7 MHz/µs over the 480 ns record.

The settling runs of the `dco` bench need reltol = 1e-4. At the simulator's default of 1e-3 the Newton residue of the large starving gates' edge currents put about 9 nA into `nslow`, which looked like a drift of 3 MHz/µs after every strobe and stopped the bench at tt and at ss and -40 °C (failure note "Coarse filter drifted after the bypass strobe").

While `en` is low, `psum` and `pslow` are pulled to the supply and `nsum` and `nslow` to ground, so the ring stops at once. The filter capacitors then lose their charge, and the controller's `byp` strobe at the rise of `dco_en` recharges them. Attempt 1 below cut the capacitors off through switches and so kept their charge, but the switch resistance in series with the capacitor put its thermal noise straight onto the starving gates (see `doc/failures/dco-filter-capacitor-switch.md`).

## Fine path

The fine reference takes one unit finger from `nbias` (`xrn`), folds it through `xrp`/`xrm` into the diode `xrd` (ten unit fingers, node `nd`), and passes a 1 MΩ rppd (`xrf`) to the fine unit gates `nf`, which carry an 8.4 pF MIM (`xrk`) besides about 2 pF of unit gates. This filters the whole reference chain and the bias, so the fine current's noise comes only from the fine unit fingers and the fine mirror. The reference has no enable, and the bypass `xrb` closes with `byp` (see Restart below). A fine unit is 1/10 of a coarse unit (0.5 µA), and each unit sits under a cascode whose gate `nc` comes from its own replica stack (`xqm`, `xqc`, `xqd`), which runs at four times the reference current so that `nc` recovers within a few nanoseconds from the kick of a major-carry code change.

The fine currents sum at `bus` and flow through the enable switch `xes` into the fine PMOS diode `xsf` (node `pfast`), whose copy `xsfn` feeds the NMOS diode `xsfd` (node `nfast`). The mirror ratio to each stage's fine starving device is 0.8. These nodes carry only the fine starving gates, their diodes and about 10 fF of wire, and their diodes run at tens of microamperes, so they follow a code change within a nanosecond or two. The fine devices are long (0.5 µm PMOS, 0.8 µm NMOS), because at ff, where 1.0 GHz falls at coarse code 4, the fine current is about a sixth of the starving current and its mirror's flicker noise counts.

## Restart

The fine reference runs whenever the bias does, standby included, so `nf` keeps its charge while the DCO is off. It used to be switched off with `en`, and its one 5 µA finger then charged the 8.4 pF on `nf` from ground at every wake. That took about 700 ns, and the fine starving gates followed it, so the ring ran at 233 MHz 200 ns after the enable (failure note "The DCO restarts slowly after standby"). Keeping it on costs its two 5 µA branches. With the bias on and `en` low, the bias and DCO draw 66.0 µA at tt (79.2 µW, against 55.7 µA before), 50.4 µA at ss and 72.0 µA at ff (hand runs of the two cells with `bias_en` high for 3 µs, schematic). The cascode replica (`xqm` to `xqs`) still switches off with `en`, because it draws 20 µA, and `nc` is held at the supply while disabled so that the cascodes conduct from the start.

The coarse filters are still pulled to the rails while `en` is low, which stops the ring at once. A start then recharges them through the bypass: `psum` slews down at the band's own DAC current, and `nsum` follows once the copy conducts. In a start at the code near 1.0 GHz the ring runs at about an eighth of its frequency for the first 150 ns and is within 1% after about 300 ns. The lowest bands carry less current and take about twice as long, so the controller holds `byp` for 640 ns after `en` rises and releases the divider after 800 ns, against 160 and 320 ns after a band change.

At a cold start the bias starts from nothing. With the bypass open, `nf` would charge through the 1 MΩ filter resistor with a time constant of 8.4 µs, so the controller also holds `byp` through its bias wait and while it is parked in restore. The charge then takes the 5 µA of the reference alone, and the bias wait is 2 µs.

Starts, schematic with estimated wire loads. The first row is the `dco` bench's enable run (`enable_settle_ns`, the time from the rise of `en` until the frequency stays within 1% of its final value), from `signoff sim signoff/whelk.toml dco --corner C --samples 0` on this cell at ss and ff. At tt that bench stops earlier, in its coarse settling run, so the tt figure comes from the bench's `dco_enable_settle` function run by hand on the same run's netlist and band table. The run is one transient of 640 reference periods of the DCO from the enable, and it took 2.1 (ff) to 3.1 (tt) minutes of a single-threaded run, against 6.0 (ss) and 6.8 (ff) CPU minutes for the whole bench. The other rows are hand runs of the same step (`step_settle` with the bench sourced) with `byp` held for 800 ns, at the band that holds 0.5 GHz, and of the bias start with `byp` high and `en` low.

| start | tt | ss | ff |
|---|---|---|---|
| `enable_settle_ns`, code near 1.0 GHz, 640 ns strobe (coarse) | 314.1 ns (8) | 359.9 ns (17) | 282.7 ns (4) |
| code near 1.0 GHz with `byp` held 800 ns (coarse) | 314 ns (8) | 360 ns (17) | 284 ns (4) |
| band that holds 0.5 GHz with `byp` held 800 ns (coarse) | 584 ns (1) | 593 ns (4) | 501 ns (0) |
| frequency left at the end of the 640 ns strobe, same band | -0.3% | -0.5% | below 0.1% |
| `nf` within 1 mV (0.3 mV) of its final value after `bias_en` rises | 1.07 µs (1.21) | 1.41 µs (1.64) | 0.79 µs (0.88) |

At ss and -40 °C, where the bias itself takes 0.8 µs to settle, `nf` is within 1 mV after 1.70 µs and within 0.3 mV after 1.87 µs, which sets the 2 µs bias wait. There the start at coarse 17 (`byp` held 800 ns) is still about 0.5% low at 640 ns and moves by 0.28% in the last quarter of its record, because `nslow` follows `nsum` with a time constant near 150 ns through the bypass switches, whose gates have little drive at that voltage. That is the same slow bypass that stops the coarse settling run there (`doc/failures/dco-filter-leakage-drift.md`).

## Ring

| device | size | what sets it |
|---|---|---|
| coarse starving, PMOS `xpc` | 96 µm / 0.6 µm, 12 fingers | current at the top band at ss; 0.6 µm keeps it saturated on the edge (noise bench gain check) and lowers flicker |
| coarse starving, NMOS `xnc` | 24 µm / 0.6 µm, 6 fingers | as above |
| fine starving, PMOS `xpf` and NMOS `xnf` | 7.2 µm / 0.5 µm and 3.6 µm / 0.8 µm | fine range about 1.6 coarse steps at the lowest band; flicker at ff |
| switches `xpi`, `xni` | 36 µm and 18 µm / 0.13 µm | wider switches load the ring nodes more than they help |
| ring node wire load | 7 fF a node | about 35 µm of route for the larger stages |

White phase noise falls with the ring's power, so the ring is scaled up against the first DCO: near 1 GHz the bias and DCO draw 1.25 to 1.6 mW over the corners, against 0.54 mW at tt. The ring's own devices set the noise that is left, the NMOS coarse starving device first.

The bias cell is unchanged. Its noise reaches the coarse starving devices through the coarse filter and the fine ones through the fine reference filter, and it gives -115 to -125 dBc/Hz at 1 MHz, so a filter on `nbias` itself (attempts 1 to 7) was dropped.

## Results

Schematic with estimated wire loads, on the final cell (attempt 20). The block figures are one `signoff sim signoff/whelk.toml dco --corner C` at tt, ss and ff, which also runs each corner at -40 °C for the cold top-band row (ff is already at -40 °C) and ten fixed-seed mismatch samples at each corner. L(1 MHz) and the noise bench's gain check come from the noise step of one `signoff sim signoff/whelk.toml model --corner C` on the same cell, at the coarse code nearest 1.0 GHz at fine 128 in the bench's own map. The CI run's figures are in the README.

The coarse step and the start from `en` now run once a corner inside the `model` bench, which needs their records for the model. It runs them through the `dco_coarse_settle` and `dco_enable_settle` functions of `benches/dco.sh`, and the two rows read `model.coarse_settle_ns` and `model.enable_settle_ns`. The `model` bench picks the band change and the start code by the `dco` bench's rules from its metamodel's band table, and at tt, ss and ff these are the same codes as in the `dco` bench's own table (7 to 8 and 8 at tt, 15 to 16 and 16 at ss, 3 to 4 and 4 at ff). Only the time step differs, because it follows the frequency estimate. One `signoff sim` of the `model` bench a corner gave 109.9, 150.0 and 160.7 ns for the coarse step and 151.7, 219.5 and 127.0 ns for the start at tt, ss and ff. The coarse step at ss reads 11 ns shorter than in the table. There the step is only 20.3 MHz, so the 1 % band is 0.2 MHz, and the small kick when the bypass opens at 160 ns lands just outside it in the `dco` bench's run (+1.0 % of the step in one period) and just inside it in the `model` bench's (a hand run of `dco_coarse_settle` on the `dco` bench's table gave 161.0 ns again). The run at -40 °C now measures the top code alone, because only the cold top-band row reads it, so the other rows at -40 °C in the table come from the full bench before that change.

| figure | tt | ss | ff | row or budget |
|---|---|---|---|---|
| lowest band, `f_min_mhz` | 383.2 MHz | 305.3 MHz | 462.9 MHz | at most 500 |
| top band, `f_max_mhz` | 1726.9 MHz | 1218.3 MHz | 2362.9 MHz | at least 1000; at ss at least 1150 |
| top band at -40 °C | 1767.4 MHz | 1265.5 MHz | (corner) | at ss at least 1150 |
| `band_overlap_min` (worst band) | 0.405 (0) | 0.483 (2) | 0.388 (0) | at least 0.25 |
| at -40 °C | 0.411 (0) | 0.468 (3) | | |
| over the ten mismatch samples | 0.360 to 0.442 | 0.448 to 0.500 | 0.338 to 0.437 | at least 0.25 |
| least fine range of the counted bands | 134.2 MHz | 70.5 MHz | 189.3 MHz | |
| `drift_pct_per_k` | +0.040 | +0.037 | +0.033 | at most 0.1 |
| `power_mw`, bias and DCO near 1 GHz | 1.55 | 1.41 | 1.73 | at most 3 at ff |
| `fine_settle_ns` | 5.1 | 6.0 | 3.4 | at most 10 |
| at -40 °C | 4.2 | 6.9 | | |
| `coarse_settle_ns` | 110.9 | 161.0 | 160.2 | at most 320 |
| at -40 °C | 111.4 | 161.1 | | |
| `enable_settle_ns` | 151.7 | 219.5 | 127.0 | at most 640 |
| at -40 °C | 153.8 | 443.0 | | |
| L(1 MHz), total | -93.8 dBc/Hz | -94.7 dBc/Hz | -91.8 dBc/Hz | at most -92 dBc/Hz |
| of which ring stages, shared path, DACs, bias | -95.0, -100.8, -109.3, -119.2 | -94.9, -107.7, -115.2, -122.1 | -93.0, -98.5, -108.0, -119.8 | |
| codes of the noise run (coarse, fine), carrier | 7, 203, 1008 MHz | 16, 162, 1010 MHz | 4, 122, 1018 MHz | |
| noise bench gain check, predicted against measured | 0.798, 0.804 MHz/µA (0.7%) | 0.528, 0.531 MHz/µA (0.5%) | 1.076, 1.072 MHz/µA (0.4%) | within 10% |

L misses its row at ff by 0.2 dB. The ring stages give most of it there (-93.0 dBc/Hz), and of those the coarse NMOS starving device, the PMOS switch and the coarse PMOS starving device lead. Lowering their flicker noise further costs area on `vp` and `vn`, which is what shrank the stall margin below.

The fine gain is not constant across the fine range. A sweep of band 8 at tt (seventeen fine codes by the bench's `measure_codes`, a hand run on the schematic) falls from about 1.1 MHz a code near fine 0 to 0.36 near fine 255. Our reading, not yet checked with the node voltages, is that the fine starving devices share `vp` and `vn` with the large coarse devices, which hold those nodes close to the rails, so the fine devices run in triode and their current grows more slowly than the fine diode's. The loop's bandwidth follows the local gain at the locked code, so the controller counts the gain over a 64-code step centred where the loop will lock rather than over the whole fine range (controller notes, gain calibration), and the loop model runs on the bench's 17-code fine curves of the bands in use (model notes).

The ring's margin against a stall at its lowest code has shrunk. `benches/dco_stall.sp`, run through `make dco-stall` at tt and ss on attempt 19 (the same figures as on attempt 12), finds that the ring still starts from mid-rail at 0.44 (tt) and 0.29 (ss) of its nominal current, a margin of 2.25 and 3.5 times against 62.8 and 42.8 times for the first DCO, and that it starts promptly down to 0.775 V and 0.74 V of supply. The large coarse starving devices put more capacitance on `vp` and `vn`, which is the mechanism that stalled the rejected sizings of the first DCO. ff and ss_cold were not run. The drawn cell must be checked with `make dco-stall` on its extraction.

## Design attempts

Every attempt was simulated on the schematic with the estimated wire loads. Frequencies, power and overlap come from hand runs of the `dco` bench's deck at fixed codes unless a `dco` bench run is named, and L(1 MHz) from `benches/noise.sh` at tt with its signed weighting. Where the bench's gain check failed, L comes from the bench's own `whelk_measure pnoise` on its files, rerun by hand as described in `doc/failures/dco-split-gain-check.md`, and the check's error is given. The first cut was measured only on the earlier, unsigned noise bench.

| attempt | what changed | range, tt | top at ss, ss -40 °C | overlap | power near 1 GHz | L(1 MHz) at tt: total (ring, shared, DACs, bias) | gain check |
|---|---|---|---|---|---|---|---|
| 1, first cut (commit 2db6576) | split starving current; 1 MΩ, 8.4 pF filters whose capacitors were switched off in standby; `nbias` filtered; switches 12/6 µm, coarse starving 64/16 µm at 0.39 µm; mirror ratio 1.7 | to 1679 MHz | 1337, 1191 MHz | 0.50 (band 12) | 0.75 mW (tt) | -85.2 dBc/Hz on the unsigned bench, at 1.04 GHz | |
| 2 | no capacitor switches; 3 MΩ filters; switches 24/12 µm; mirror ratio 4.6; fine unit 1/29 of a coarse unit with a filtered fine reference | to 1693 MHz | | 0.54 (band 11) | 1.02 mW (tt) | -92.2 (-93.5, -99.3, -103.7, -135.6) | 12.8% |
| 3 | ring 1.5 times larger (switches 36/18 µm, starving 96/24 µm); 8.4 pF on the fine reference | to 1541 MHz | | | 1.21 mW (tt) | -93.9 (-96.3, -98.1, -107.9, -141.4) | 13.6% |
| 4 | fine unit 1/15; NMOS coarse starving at 0.6 µm; mirror ratio 7.7 | to 1598 MHz | 1158 MHz at ss | 0.53 (band 12) | 1.35 mW (tt) | -96.3 (-97.1, -104.2, -113.2, -147.2) | 10.6% |
| 5 | as 4 with switches 29/14.4 µm | to 1939 MHz | 1402 MHz at ss | 0.45 (band 6) | 1.15 mW (tt) | -93.9 (-94.7, -101.9, -111.3, -) | 14.6% |
| 6 | as 4 with the PMOS coarse starving at 0.6 µm | to 1627 MHz | 1162 MHz at ss | 0.52 (band 11) | 1.33 mW (tt) | -96.5 (-96.8, -107.8, -, -) | 4.1% |
| 7 | mirror ratio 8.8 (`dco` bench, tt) | 473 to 1704 MHz | 1204, 1260 MHz | 0.197 (band 0) | 1.23 mW (tt) | not run | |
| 8 | three offset units, no `nbias` filter, 6 MΩ and 4.2 pF filters, larger fine range (`dco` bench, tt) | 394 to 1714 MHz | | 0.39 | 1.25 mW (tt) | -94.5 (-96.4, -99.6, -108.7, -119.7) | 14.5% |
| 9 | 1 MΩ and 8.4 pF filters, fine unit 1/10, replica of `nc` at four times the current (`dco` bench, tt) | 381 to 1724 MHz | 1216 MHz at ss | 0.41 | 1.34 mW (tt) | -94.4 (-96.6, -98.9, -109.4, -116.0) | 19.2% |
| 10 | second 8.4 pF on `nslow`; NMOS copy at twice the diode current (`dco` bench, tt, ss, ff) | 378 to 1722 MHz | 1215, 1266 MHz | 0.41 | 1.60 mW (ff) | -94.5 (-96.6, -99.1, -109.2, -118.2); at ff -91.3 (-94.1, -94.8, -106.8, -119.3) | 18.8% (tt), 27.5% (ff) |
| 11 | fine starving and fine mirror devices longer (PMOS 0.5 µm, NMOS 0.8 µm), fine mirror ratio 0.87 (`dco` bench, tt, ss, ff) | 383 to 1729 MHz | 1219, 1266 MHz | 0.42 | 1.60 mW (ff) | at ff -92.1 (-93.8, -97.7, -106.3, -115.2) | 18.2% (ff) |
| 12 | fine mirror ratio 0.8, so that the fine gain at ff near 0.5 GHz (0.88 MHz a code in attempt 11) keeps room below the calibration's 0.95 | 383 to 1724 MHz | 1216, 1263 MHz | 0.357 (ff) | 1.60 mW (ff) | -95.5 (-96.6, -102.8, -110.5, -118.8); at ff -92.3 | 10.3% (tt), 18.4% (ff) |
| 13, rejected | `pslow` filter 0.5 MΩ and 16.8 pF, the same pole (bench settling run alone, tt and ss -40 °C) | | | | | not run; settling drift 0.43% (tt), 0.61% (ss -40 °C), strobe time constant 55 ns against 46 ns | |
| 14, rejected | bypass switches 24 µm in place of 6 µm (bench settling run alone, tt and ss -40 °C) | | | | | not run; settling drift 0.32% (tt), 0.47% (ss -40 °C), strobe time constant 37 ns (tt) | |
| 15 | attempt 12 with the bench's settling runs at reltol 1e-4 (`dco` bench, tt and -40 °C) | 383 to 1724 MHz | | 0.37 | 1.40 mW (tt) | not run; coarse settling 150.1 ns, drift 0.075% (tt) and 0.054% (-40 °C) | |
| 16 | NMOS copy at four times the diode current (hand run of the bench's step, tt, reltol 1e-4) | | | | | not run; `nslow` 0.38 mV short of its end after the strobe, against 0.65 mV | |
| 17, rejected | as 16 with 8.4 pF on `nslow` (hand run as 16) | | | | | not run; 0.33 mV short, and four times the noise power of the `nslow` resistor | |
| 18 | 2.1 pF on `pslow`, copy at twice the diode current (hand run as 16) | | | | | not run; 0.23 mV short | |
| 19 | 16 and 18 together (`dco` bench, tt, ss, ff) | 383 to 1724 MHz | 1215, 1262 MHz | 0.374 | 1.53 mW (tt) | 0.10 mV short | |
| 20, final | fine DAC switches and dump switches of bits 4 to 7 widened to one 0.5 µm finger for every 8 units, so fine 128 no longer runs below 127 (failure note "Fine DAC went backwards at its top bit") | see Results | | | | see Results | |

Attempts 2 to 6 traded ring size, switch width and mirror ratio against the top band at ss and the noise. Narrower switches (attempt 5) buy speed but reach 1.0 GHz at a lower ring power, which raises the white noise (`doc/failures/dco-ring-switch-load.md`). Longer coarse starving devices (attempt 6) copy the diode current more faithfully at the top codes and brought the gain check within 4%. Attempts 7 to 9 fixed the band plan: with four offset units the lowest band sat at 473 MHz at tt, too high for the 500 MHz row at ff, and the lowest seam's overlap was 0.2, so the offset went to three units and the fine range up by half, which brought the fine step near 1.0 GHz to about 0.5 MHz a code. Attempts 13 and 14 ran only the `dco` bench's coarse settling step, through its `dco_coarse_settle` function with the bench sourced, against the 0.25% limit on the last quarter's drift. Neither met it. Attempt 15 showed that the drift was the simulator's, and attempts 16 to 19 then worked on what the strobe really leaves on `nslow`, which the bench's record is too short to show (failure note "Coarse filter drifted after the bypass strobe"). Attempts 9 to 11 worked on the settling (`doc/failures/dco-fine-cascode-kick.md`, `doc/failures/dco-filter-leakage-drift.md`) and on the noise at ff, where 1.0 GHz falls at coarse code 4 and the ring runs at its lowest power of the three corners.

