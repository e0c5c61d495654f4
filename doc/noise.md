# DCO and TDC noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of whelk is an estimate from simulated sensitivities. The noise bench, `benches/noise.sh OUTDIR [COARSE]`, gets the DCO's sensitivity from charge kicks in a transient and its sources from `.noise` at bias points taken from the same cycle, and combines them by the impulse sensitivity function (ISF) model of Hajimiri and Lee (see References). The TDC and divider get a simpler edge-noise estimate from `.noise` at their switching points. Every figure below comes from the schematic and is an estimate of this kind, never a measured random jitter.

The bench runs inside a signoff command bench with `bias`, `dco`, `tdc` and `divider` in its cells, and reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the corner's supply and temperature as the `dco` bench does. It writes its figures to `OUTDIR/noise.txt` for the loop model and prints them as `name = value`. Given the coarse code, it makes 18 ngspice runs one after another on the split DCO (one more for each band it moves when the band misses 1.0 GHz) and takes 5.5 to 7.5 CPU minutes a corner. Without the code, the map adds one more run of about 30 s.

## DCO

### Codes

In the `model` bench the band is the coarse code that the corner's metamodel puts nearest 1.0 GHz at fine 128, the same code that gives the model its drift terms, and it is passed as `benches/noise.sh OUTDIR COARSE`. Run without a code, the bench first maps coarse codes 10, 16, 22 and 28 at fine 128 and interpolates. The band is then run at fine 0 and 255 (the next band is tried if 1.0 GHz lies outside it), and the fine code is interpolated to 1.0 GHz. These runs use the `dco` bench's own deck writer. The carrier lands within 0.3% of 1.0 GHz at every corner.

### Held nodes

A source reaches the ring node through other nodes that have a life of their own within a cycle, and a bias point that holds `ra` alone puts them at their DC state. Two kinds matter. The inner nodes of the stage that drives `ra` (`vp` and `vn`, the starving devices' drains) store current while the stage's switch is off and hand it to `ra` at the next edge, and the starving gate lines that are not filtered (`pfast` and `nfast` here, `psum` and `nstv` in the first DCO) settle in 0.1 to 0.9 ns, which can be most of a cycle. So the bench holds more than `ra`:

| held node | found as | ISF |
|---|---|---|
| ring node `ra`, and the input of the stage that drives it (no meter) | first stage output, and its driver's input | from kicks into `ra` |
| inner nodes of the driving stage (`vp`, `vn`) | nodes inside `dco_stage` that are not ports | from kicks into that stage's node, repeated at every stage's phase |
| fast gate lines (`pfast`, `nfast`) | `dco_stage` ports after the first four, with a time constant under one cycle | from kicks into the line, which reaches all three stages at once |

A gate line's time constant comes from a unit current into it at 1 kHz and 100 MHz in the operating-point run. The filtered lines (`pslow`, `nslow`, near 10 µs) hold still through a cycle and stay free. A line between one and 100 cycles fails the bench. Every source is weighted through the same held nodes, whatever its group.

### Impulse sensitivity

Two transients of the bias and DCO cells at those codes run for 53 cycles with a 5 ps step ceiling, the ring started from one node as in the `dco` bench. The first is the unkicked reference. The second injects 20 short current pulses into ring node `ra`, one every two cycles, at phases k/20 of the cycle after the reference run's rising crossing of `ra` at mid-supply. Each pulse is a 7 ps trapezoid carrying 0.5% of q_max, and a last pulse of twice that charge checks that the response is linear. The codes come through 50 Ω from static sources, since kit buffers on fifteen idle pins took 40% of the run time.

Each kick's time shift is the change in the mean kicked-minus-reference edge time of all three ring nodes, both edges, from the window before the kick to the window that starts 0.6 cycles after it. Edges are found on a cubic through the four samples around each crossing, because a linear crossing errs by tenths of a picosecond at this step. The ISF is then

Γ(φ) = -2π·Δt/T · q_max/Δq,

so a positive charge that makes the edges earlier reads positive. We take q_max as the node capacitance times the swing of `ra`, where the capacitance is the mean small-signal value at 1 GHz over the bias points below, with the inner nodes held. q_max only scales Γ, because L(f) depends on Γ/q_max, which the kicks measure directly, and every held node's ISF uses the same q_max. The doubled kick must land within 10% of the ISF peak of the curve at its phase, or the bench fails. Twenty kicks are enough: on the first DCO a one-off run at tt with 40 gave Γ_rms 2.22 against 2.20 and L(1 MHz) 0.06 dB higher, and on the split DCO 20 more kicks halfway between moved Γ_dc of `ra`, `vp` and `vn` by under 1%.

Every other held node gets the same run with its own kicks. The inner nodes take the ring node's kicks. A fast gate line whose time constant is over a third of a cycle takes ten kicks four cycles apart and reads its shift from 3 cycles after each, because its charge takes that long to leave, and ten points are enough for an ISF that the line itself smooths. A quicker line takes the ring node's kicks and reads from 1.3 cycles on.

The dc value of Γ sets the flicker term, so it is checked a second way at every held node. A short run (16 cycles) puts a constant current I into the node, which shifts the frequency by Δf = Γ_dc·I/(2π·q_max). I is 0.13·q_max·f0 for the ring and inner nodes and 2 µA for a gate line, where the larger current would be a large part of a fine diode's own. The Γ_dc found from that shift must agree with the kicks' within 10% of Γ_rms, or the bench fails.

The three stages are the same `dco_stage` with equal output taps, so `ra` and the driving stage's inner nodes stand for every stage, and a stage's terms are counted at each stage's phase.

### Noise sources

Eight bias points are taken from the reference cycle at phases m/8. At each of them `ra`, the input of the stage that drives it (`rc`) and the driving stage's inner nodes are held at the voltages of that phase, and the fast gate lines at their operating point. Each held node except `rc` has a 0 V source and a 1 V/A meter, and `.noise` (sparse solver, not KLU) gives the current noise into each meter from 1 kHz to 10 GHz, one run a meter. Each device's contribution to a meter is |H_d|²·S_d, the square of its transfer into that node times its own noise, and is fitted to S(f) = W + K/f below 10 MHz and read at the carrier.

The `.noise` summary has no sign, so every device also gets a unit current source across its drain and source (collector and emitter, or the two ends of a resistor), and an `.ac` run of that source alone gives the signed transfer h_d into every meter at 1 kHz. The sources are written by `whelk_measure probes` from the flattened netlist, and devices on the same two nodes share one source, so the 190 noisy devices of the present cell take 137 sources (the DAC unit fingers share theirs). More sources inject into each held node itself, which must read a transfer of exactly 1 on its own meter and so checks the meter's sign, and into `bus`, for the gain check below. A cold operating point of this deck took about 700 Newton iterations, so one is solved first at bias point 0 and its node voltages are given to the noise deck as nodesets. Each `.ac` run then converges in about ten iterations. Eight bias points are enough: a one-off run at tt with 16 gave -94.24 dBc/Hz and a predicted gain of 0.9752 MHz/µA, against -94.23 dBc/Hz and 0.9753 MHz/µA with 8.

A slow gate line moves through a cycle by a constant, but the starving devices it drives do not answer with their transconductance alone. Their drain charge changes as they pass between triode and saturation (the fine NMOS starving device's drain-to-gate capacitance is 15.9 fF at `vn` = 0 and 9.2 fF on the edge), so a constant step δV on the line leaves a charge Q(φ)·δV on the inner nodes, and the nodes get the current f0·dQ/dφ·δV on top of the transfer. The probes' `.ac` runs read each slow line's voltage at 1 kHz, and at each bias point a run at 10 MHz with every slow line held through 1 F to a source, one line at a time driven with 1 V, reads the capacitance C_line into each inner node's meter. A source's charge on an inner node is the sum over the slow lines of its line voltage times C_line. The held ring node takes no charge from a line, because the driving stage reaches it only through its inner nodes, and what the line runs see there comes through the other stages.

Every device counts with one of four sources, named after the cell's instances:

| source | devices | how it reaches the ring |
|---|---|---|
| ring stages | inside the `dco_stage` that drives `ra` (`xs3`) | its own stage's held nodes, counted once for each of the three stages |
| shared starving path | top-level `xs*` devices of the dco other than the stages: summing diodes, their copies, filters and bypass switches | every stage coherently, a third of a cycle apart, and the gate lines at once |
| DACs | every other top-level device of the dco | as the shared path |
| bias | every device of `xbias`, and the dco's own `xb*` devices | as the shared path |

The devices of `xs1` and `xs2` are the same stages at the other two phases, and they reach the held nodes through less than 1% of their noise, so they are left out and the ring stages are counted three times. The bench's pin resistors and output load are left out as well. The largest share of the noise below 10 MHz into any meter from everything left out is printed as `noise_left_out_pct`. The bench fails when one of the four sources has no device, when a device has no transfer into some meter, or when a held node's own transfer is not 1.

### Phase noise

Each device d gets a signed amplitude at every bias point and held node k, its low-frequency transfer's sign times the root of its fitted term,

a_dk(φ) = sgn(h_dk(φ))·√S_dk(φ),

for S = W_low (the white floor of the fit), W_car (the density at the carrier) and K (the flicker coefficient), interpolated linearly over the cycle. The charge of the slow lines adds f0·σ_d·dQ_dk/dφ, where σ_d is the device's own amplitude, |a_dk|/|h_dk| at the bias point and node where its transfer is largest. Those devices are biased by the static network, so their own noise does not change over the cycle. A ring device has the effective ISF

g_d(φ) = Σ_k Γ_k(φ)·a_dk(φ)

over its stage's nodes (the ring node and the inner nodes). A device of the other three sources reaches each stage at that stage's own phase and the gate lines at once, so its effective ISF is

g_d(φ) = Σ_j Σ_k Γ_k(φ + j/3)·a_dk(φ + j/3) + Σ_lines Γ_line(φ)·a_d,line(φ), j = 0, 1, 2.

The dc part of g_d sees the noise near the offset and the harmonics see it near the carrier, so each device gives

| term | ring device (three stages) | shared, DAC or bias device |
|---|---|---|
| white, W_eff | 3·[mean(g_low)² + mean(g_car²) - mean(g_car)²] | mean(g_low)² + mean(g_car²) - mean(g_car)² |
| flicker, K_eff | 3·mean(g_K)² | mean(g_K)² |

and the devices add in power. The single-sideband phase noise is then

L(f) = [W_eff + K_eff/f] / (2 q_max² (2πf)²).

The sign is what makes the shared path count. Extra starving current flows into `ra` while it rises, through the PMOS starving device, and out of it while it falls, through the NMOS one. Γ is positive while `ra` rises and negative while it falls, so Γ·h has one sign on both edges and the noise adds, as it must for a current that speeds both edges. A weighting by Γ·√S drops the sign, and the two edges then cancel. Adding independent devices into one amplitude before the weighting cancels them in the same way, since the pull-up's flicker acts on one edge and the pull-down's on the other. For stationary white noise at a ring node the local term reduces to the familiar 3·Γ_rms²·S. For a shared source every harmonic of its effective ISF except the multiples of three cancels over the three stages.

The transfer's sign is taken at 1 kHz and also serves the carrier-side term, whose size comes from `.noise` at the carrier. This quasi-static model can use only the low-frequency sign.

The loop model takes three numbers from this: L at 1 MHz, the white-noise jitter of one 1 ns period, σ_T = sqrt(L(f)·f²/f0² · T) with the white terms alone, and the phase-noise flicker corner K_eff/W_eff. As an example, -82 dBc/Hz of white phase noise at 1 MHz from a 1 GHz carrier gives sqrt(6.3e-9 · 1e12 / 1e18 · 1e-9) = 2.5 ps per period.

### Gain check

The ISFs and the transfers also predict how fast the ring follows a constant current. A current I drawn from `bus`, where the fine DAC currents sum, reaches each held node k as i_k = -(h_bus,k + f0·dQ_bus,k/dφ)·I, so the ring moves by

Δf/I = [3·mean(Σ_stage Γ_k·i_k) + mean(Σ_lines Γ_k·i_k)] / (2π q_max I).

Another transient of 16 cycles at the same codes, written with the `dco` bench's deck pieces, draws 2 µA from `bus` and measures the shift against the reference run. The two gains must agree within 10% or the bench fails. This checks the held nodes' ISFs, q_max and the signed transfers together, and it is the check that the unsigned weighting and then the ring node held alone failed (`doc/failures/noise-signed-weighting.md`, `doc/failures/dco-split-gain-check.md`).

## TDC and divider

The TDC's front end is copied from the `tdc` cell into a small deck: every instance on the buffer outputs (`refn`, `refb`, `divn`, `divb`) and the first-edge and last-edge gate outputs (`firstn`, `lastn`), so each node keeps its driver and its loads. We copy it because the whole TDC took about 30 s for each operating point with a node held. Each node in turn is held at mid-supply through a meter while the inputs sit in the state after the edge that switches it (the reference risen for the reference path and the first-edge gate, both inputs risen for the rest). `.noise` then gives the driver's on current I, the node capacitance C from the meter's gain at 1 GHz and 1 MHz, and the current noise S at 1 GHz. An edge reaches mid-supply after t = C·V/(2I), in which time the noise moves it by

σ² = S·t / (2 I²),

and the nodes add in power into `tdc_noise_fs`, the rms timing noise of one TDC sample. The divider's output driver is copied the same way, with its input held low so that the output rises as on a divided edge, and gives `div_noise_fs`.

Both figures are on the high side. At mid-supply the next stage has its full gain, so the node capacitance includes its Miller capacitance at that gain, and S counts the driver in saturation throughout the edge. The delay chain, its launch stages and the sampling flops are not included.

## Results

Schematic, one run of `benches/noise.sh` at each corner on the split DCO of this branch, inside a `signoff sim` command bench with the bench's cells, given the coarse code that holds 1.0 GHz at that corner. Every L below is at 1 MHz from the carrier.

| figure | tt | ss | ff |
|---|---|---|---|
| codes (coarse, fine) | 8, 105 | 16, 170 | 4, 127 |
| carrier | 1015.2 MHz | 1008.7 MHz | 1019.6 MHz |
| node capacitance (inner nodes held), swing | 177 fF, 1.14 V | 163 fF, 1.12 V | 182 fF, 1.14 V |
| Γ of `ra`: rms, dc, peak | 1.90, -0.62, 3.38 | 1.38, -0.18, 2.20 | 2.79, -1.19, 5.08 |
| Γ dc of `vp`, `vn` | 0.11, -0.67 | 0.20, -0.37 | -0.06, -0.98 |
| Γ dc of `pfast`, `nfast` | -1.25, 1.38 | -0.63, 0.60 | -1.39, 2.04 |
| largest dc check difference, in % of Γ rms | 2.0 | 2.0 | 1.5 |
| gate line time constants, `pfast`, `nfast` | 0.67, 0.34 ns | 0.87, 0.40 ns | 0.48, 0.23 ns |
| shared gain, ISF and transfers | 0.975 MHz/µA | 0.526 MHz/µA | 1.063 MHz/µA |
| shared gain, 2 µA drawn from `bus` | 0.975 MHz/µA | 0.527 MHz/µA | 1.061 MHz/µA |
| difference | 0.02% | 0.19% | 0.20% |
| `dco_l1m_dbc`, total | -94.2 dBc/Hz | -94.7 dBc/Hz | -91.8 dBc/Hz |
| ring stages (flicker share) | -95.0 (44%) | -94.9 (56%) | -92.9 (35%) |
| shared starving path | -103.0 (75%) | -107.9 (75%) | -98.7 (81%) |
| DACs | -111.3 (32%) | -116.4 (36%) | -108.2 (45%) |
| bias | -121.4 (93%) | -126.3 (97%) | -117.8 (89%) |
| `dco_period_jitter_fs`, white part, 1 ns | 438 | 380 | 594 |
| `dco_flicker_corner_hz` | 0.91 MHz | 1.30 MHz | 0.80 MHz |
| free-running jitter, 10 kHz to 50 MHz | 213 ps | 220 ps | 271 ps |
| through a first-order 2 MHz high-pass | 4.37 ps | 4.27 ps | 5.71 ps |
| `tdc_noise_fs` (trimmed TDC) | 299 | 432 | 188 |
| `div_noise_fs` | 114 | 174 | 82 |
| `noise_cpu_s` | 436 | 360 | 325 |

The ring stages give 77 to 94% of the DCO's phase noise at 1 MHz, and the loudest devices at tt are the coarse NMOS starving device `xnc`, the PMOS switch `xpi` and the coarse PMOS starving device `xpc`, then the fine mirror (`xsfn`, `xsf`, `xsfd`). At ff the DCO misses the -92 dBc/Hz of the architecture by 0.2 dB, where the figure in `doc/dco.md`, from the bench that held `ra` alone, is -92.3 dBc/Hz. Holding the inner nodes raised the ring stages' term most, because the coarse starving devices' noise now reaches the ring through the charge on their drains. The high-pass figure is only a preview of the loop, which the model computes with its own transfer function. The TDC and divider together stay under their 1 ps budget.

On the first DCO (the cell of `main` before the split, hand runs of the same bench with the same headers at tt, coarse 12, and ff, coarse 8) the held nodes are `psum` and `nstv` besides `vp` and `vn`, and at tt the estimate moves by 0.08 dB against the bench that held `ra` alone:

| first DCO | tt | ff |
|---|---|---|
| codes (coarse, fine) | 12, 110 | 8, 93 |
| shared gain, predicted and measured | 7.893, 7.880 MHz/µA (0.16%) | 9.929, 9.918 MHz/µA (0.11%) |
| `dco_l1m_dbc` with all held nodes | -76.04 dBc/Hz | -75.68 dBc/Hz |
| `dco_l1m_dbc` with `ra` held alone | -76.12 dBc/Hz | not run |

![L(f) by source at tt](plots/noise_tt.png)

The plot is drawn by `doc/plots/make_noise_plot.sh` from the bench's `noise_profile.txt` of the tt run above.

## Output

`OUTDIR/noise.txt` holds one `name value` line a figure. `OUTDIR/noise_profile.txt` holds L(f) by source from 1 kHz to 100 MHz (`offset_hz total ring shared dac bias`, dBc/Hz), and `OUTDIR/noise_by_device.txt` every counted device's terms and L at 1 MHz, loudest first.

| name | unit | meaning |
|---|---|---|
| `dco_coarse`, `dco_fine` | | codes of the run |
| `dco_freq_mhz`, `dco_carrier_mhz` | MHz | carrier of the kicked runs |
| `node_capacitance_ff`, `node_swing_v`, `qmax_fc` | fF, V, fC | normalization of Γ |
| `kick_charge_fc` | fC | charge of a single kick |
| `isf_kicks`, `isf_gamma_rms`, `isf_gamma_dc`, `isf_gamma_peak`, `isf_linearity_pct` | | the ISF and its doubled-kick check (in % of the peak) |
| `isf_dc_from_current`, `isf_dc_check_pct` | | Γ dc from the constant-current run, and its difference from the kicks' in % of Γ rms |
| `isf_NODE_gamma_rms` and the other `isf_` figures with a node's name | | the same for each inner node and fast gate line (`isf_vp_`, `isf_pfast_`) |
| `noise_probes`, `probe_devices` | | unit current sources and the devices they stand for |
| `dco_l1m_dbc` | dBc/Hz | L at 1 MHz, all sources |
| `dco_l1m_ring_dbc`, `_shared_`, `_dac_`, `_bias_` | dBc/Hz | L at 1 MHz of each source |
| `dco_l1m_ring_flicker_pct` and the same for the others | % | flicker share of each source's L at 1 MHz |
| `dco_period_jitter_fs` | fs | rms jitter of one 1 ns period, white part |
| `dco_flicker_corner_hz` | Hz | phase-noise 1/f³ to 1/f² corner |
| `noise_devices`, `noise_left_out_pct` | , % | devices counted, and the largest share of any held node's noise below 10 MHz from those left out |
| `shared_gain_predicted_mhz_ua`, `shared_gain_measured_mhz_ua`, `shared_gain_error_pct` | MHz/µA, % | gain of a current drawn from `bus`, from the ISFs and from the transient, and their difference |
| `dco_free_jitter_ps`, `dco_hp2m_jitter_ps` | ps | integrated jitter over 10 kHz to 50 MHz, free-running and through a first-order 2 MHz high-pass |
| `tdc_noise_fs`, `tdc_nodes`, `tdc_worst_fs` | fs | TDC front-end timing noise per sample |
| `div_noise_fs`, `div_nodes`, `div_worst_fs` | fs | divider output timing noise per edge |
| `noise_cpu_s` | s | CPU time of the bench's ngspice and measurement runs |

The arithmetic is in the measurement library (`kick_response`, `summarize_isf`, `fit_noise`, `read_device_noise`, `read_leaf_devices`, `classify_source`, `held_noise_terms`, `held_current_gain`, `current_gain`, `integrated_jitter`, `switching_jitter`) behind the `isf`, `probes`, `pnoise`, `jitter` and `edgenoise` commands of `whelk_measure`, and is tested on synthetic inputs in `test_noise`, `test_netlist` and `test_noise_cli`.

## What the estimate leaves out

Supply and substrate noise, the clock buffer, and the TDC's chain and flops are not included. The bias points are quasi-static between the held nodes, so the noise and the transfer of a device are taken as those of its DC state with the held nodes at their voltages of that phase, and the sign of the transfer at the carrier as its sign at 1 kHz. The ISFs are those of one stage's nodes, taken as the same at all three. The gain check passes through the fast gate lines, so it checks their kicks and the transfers into them. The ring and inner nodes' ISFs are checked by their own constant currents. The charge that the slow gate lines leave on the inner nodes is not checked by a transient. On the first DCO the same construction, applied to its unfiltered lines, left the ring 7 to 13% faster than it predicted for a step on one line, and we did not find why (`doc/failures/dco-split-gain-check.md`). A device's noise is carried from its drain-source (or resistor) transfer, which also stands for its gate and junction sources. The restorer taps and parked-state clamps on the ring nodes count with the DACs, as if each reached all three nodes, and are negligible.

## References

- A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical oscillators", IEEE Journal of Solid-State Circuits, 1998, for the ISF, q_max and the 1/f² and 1/f³ regions.
- A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and phase noise in ring oscillators", IEEE Journal of Solid-State Circuits, 1999, for the ring's independent and common sources.
- Optimization of phase-locked loop circuits via geometric programming, Section IV-C (accumulated jitter), which uses the same time-variant model and also counts the oscillator's own devices and its bias converter as separate contributions.
- Design of a PLL with a five-stage current-starved VCO (0.18 µm, 1.8 V), Section 2.3, for the current-starved stage whose starving devices set both the frequency and, here, most of the noise.
