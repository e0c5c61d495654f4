# DCO and TDC noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of whelk is an estimate from simulated sensitivities. The noise bench, `benches/noise.sh OUTDIR [COARSE]`, gets the DCO's sensitivity from charge kicks in a transient and its sources from `.noise` at bias points taken from the same cycle, and combines them by the impulse sensitivity function (ISF) model of Hajimiri and Lee (see References). The TDC and divider get a simpler edge-noise estimate from `.noise` at their switching points. Every figure below comes from the schematic and is an estimate of this kind, never a measured random jitter.

The bench runs inside a signoff command bench with `bias`, `dco`, `tdc` and `divider` in its cells, and reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the corner's supply and temperature as the `dco` bench does. It writes its figures to `OUTDIR/noise.txt` for the loop model and prints them as `name = value`. Given the coarse code, it makes seven ngspice runs one after another (eight or nine when the band misses 1.0 GHz) and takes about 2.5 CPU minutes a corner. Without it the map adds one more run, which took 29 of 162 s of CPU in a hand run at tt.

## DCO

### Codes

In the `model` bench the band is the coarse code that the corner's metamodel puts nearest 1.0 GHz at fine 128, the same code that gives the model its drift terms, and it is passed as `benches/noise.sh OUTDIR COARSE`. Run without a code, the bench first maps coarse codes 10, 16, 22 and 28 at fine 128 and interpolates. The band is then run at fine 0 and 255 (the next band is tried if 1.0 GHz lies outside it), and the fine code is interpolated to 1.0 GHz. These runs use the `dco` bench's own deck writer. The carrier lands within 0.3% of 1.0 GHz at every corner.

### Impulse sensitivity

Two transients of the bias and DCO cells at those codes run for 51 cycles with a 5 ps step ceiling, the ring started from one node as in the `dco` bench. The first is the unkicked reference. The second injects 20 short current pulses into ring node `ra`, one every two cycles, at phases k/20 of the cycle after the reference run's rising crossing of `ra` at mid-supply. Each pulse is a 7 ps trapezoid carrying 0.5% of q_max, and a last pulse of twice that charge checks that the response is linear. The codes come through 50 Ω from static sources, since kit buffers on fifteen idle pins took 40% of the run time.

Each kick's time shift is the change in the mean kicked-minus-reference edge time of all three ring nodes, both edges, from the window before the kick to the window that starts 0.6 cycles after it. Edges are found on a cubic through the four samples around each crossing, because a linear crossing errs by tenths of a picosecond at this step. The ISF is then

Γ(φ) = -2π·Δt/T · q_max/Δq,

so a positive charge that makes the edges earlier reads positive. We take q_max as the node capacitance times the swing of `ra`, where the capacitance is the mean small-signal value at 1 GHz over the bias points below. q_max only scales Γ, because L(f) depends on Γ/q_max, which the kicks measure directly. The doubled kick must land within 10% of the ISF peak of the curve at its phase, or the bench fails. Twenty kicks are enough: a one-off run at tt with 40 gave Γ_rms 2.22 against 2.20 and L(1 MHz) 0.06 dB higher.

The dc value of Γ sets the flicker term, so it is checked a second way. A short third run (16 cycles) puts a constant current I = 0.13·q_max·f0 into `ra`, which shifts the frequency by Δf = Γ_dc·I/(2π·q_max). The Γ_dc found from that shift must agree with the kicks' within 10% of Γ_rms, or the bench fails.

The three stages are the same `dco_stage` with equal output taps, so `ra` stands for every ring node, and the result is counted three times. The ring nodes are the node type that dominates. The starving devices' drains (`vp` and `vn`) are inner nodes of a stage, and their noise reaches `ra` through the stage's switch, which the `.noise` runs below include.

### Noise sources

Eight bias points are taken from the reference cycle at phases m/8. At each of them `ra` and the input of the stage that drives it (`rc`) are held at the voltages of that phase, and `.noise` (sparse solver, not KLU) gives the current noise into `ra` through a 0 V source and a 1 V/A meter, from 1 kHz to 10 GHz. The per-device totals are split in two groups:

| group | devices | how it reaches the ring |
|---|---|---|
| local | the stage that drives `ra` (`xs3`) | independent at each of the three nodes |
| common | everything else: the summing diode and NMOS copy, both DACs, the bias | the same source at all three nodes, a third of a cycle apart |

Each group is fitted to S(f) = W + K/f below 10 MHz and read at the carrier for the harmonics of Γ. Eight points are enough: a one-off run at tt with 16 bias points on the same ISF gave -78.57 dBc/Hz and 2.57 ps of period jitter, against -78.61 dBc/Hz and 2.51 ps with 8.

### Phase noise

With Γ and the noise amplitude interpolated over the cycle, the single-sideband phase noise is

L(f) = [W_eff + K_eff/f] / (2 q_max² (2πf)²)

where the effective terms weight the noise by Γ across the cycle:

| term | local sources | common sources |
|---|---|---|
| white, W_eff | 3·[mean(Γ·√W_low)² + mean(Γ²·W_car) - mean(Γ·√W_car)²] | mean(g_low)² + mean(g_car²) - mean(g_car)² |
| flicker, K_eff | 3·mean(Γ·√K)² | mean(g_K)² |

Here W_low is the white floor of the fit, W_car the density at the carrier, and g_X(φ) = Σ_j Γ(φ + j/3)·√X(φ + j/3) sums the three nodes for a common source. The dc part of Γ sees the noise near the offset frequency and the harmonics see it near the carrier. For stationary white noise the local term reduces to the familiar 3·Γ_rms²·S. For a common source every harmonic of Γ except the multiples of three cancels over the three nodes, so a common source is weighted mostly by the dc value of Γ.

The loop model takes three numbers from this: L at 1 MHz, the white-noise jitter of one 1 ns period, σ_T = sqrt(L(f)·f²/f0² · T) with the white terms alone, and the phase-noise flicker corner K_eff/W_eff. As an example, -82 dBc/Hz of white phase noise at 1 MHz from a 1 GHz carrier gives sqrt(6.3e-9 · 1e12 / 1e18 · 1e-9) = 2.5 ps per period.

## TDC and divider

The TDC's front end is copied from the `tdc` cell into a small deck: every instance on the buffer outputs (`refn`, `refb`, `divn`, `divb`) and the first-edge and last-edge gate outputs (`firstn`, `lastn`), so each node keeps its driver and its loads. We copy it because the whole TDC took about 30 s for each operating point with a node held. Each node in turn is held at mid-supply through a meter while the inputs sit in the state after the edge that switches it (the reference risen for the reference path and the first-edge gate, both inputs risen for the rest). `.noise` then gives the driver's on current I, the node capacitance C from the meter's gain at 1 GHz and 1 MHz, and the current noise S at 1 GHz. An edge reaches mid-supply after t = C·V/(2I), in which time the noise moves it by

σ² = S·t / (2 I²),

and the nodes add in power into `tdc_noise_fs`, the rms timing noise of one TDC sample. The divider's output driver is copied the same way, with its input held low so that the output rises as on a divided edge, and gives `div_noise_fs`.

Both figures are on the high side. At mid-supply the next stage has its full gain, so the node capacitance includes its Miller capacitance at that gain, and S counts the driver in saturation throughout the edge. The delay chain, its launch stages and the sampling flops are not included.

## Results

Schematic, `signoff sim` of the noise bench at each corner on the cells of this branch.

| figure | tt | ss | ff |
|---|---|---|---|
| codes (coarse, fine) | 15, 121 | 24, 82 | 10, 174 |
| carrier | 1002.3 MHz | 1001.4 MHz | 1002.4 MHz |
| node capacitance, swing | 13.7 fF, 1.13 V | 12.9 fF, 1.10 V | 14.7 fF, 1.15 V |
| Γ rms, dc, peak | 2.20, -0.38, 4.11 | 1.75, -0.23, 3.13 | 2.64, -0.46, 4.86 |
| doubled-kick error | 0.4% | 0.3% | 1.0% |
| Γ dc from a constant current, difference | -0.41, 1.3% | -0.27, 1.9% | -0.47, 0.7% |
| white current noise into `ra`, local and common (median over the cycle) | 2.28, 5.53 pA/√Hz | 2.28, 6.21 pA/√Hz | 2.42, 4.72 pA/√Hz |
| current-noise corner, local and common | 4.2, 2.2 MHz | 3.8, 1.6 MHz | 4.5, 2.6 MHz |
| L(1 MHz) | -78.6 dBc/Hz | -81.1 dBc/Hz | -77.2 dBc/Hz |
| of which local white, local flicker | -84.6, -95.0 dBc/Hz | -85.5, -107.0 dBc/Hz | -83.5, -90.5 dBc/Hz |
| of which common white, common flicker | -85.5, -81.5 dBc/Hz | -88.3, -84.6 dBc/Hz | -84.4, -79.9 dBc/Hz |
| period jitter, white part, 1 ns | 2.51 ps | 2.07 ps | 2.83 ps |
| phase-noise flicker corner | 1.18 MHz | 0.81 MHz | 1.37 MHz |
| free-running jitter, 10 kHz to 50 MHz | 1.38 ns | 0.95 ns | 1.68 ns |
| through a first-order 2 MHz high-pass | 27.2 ps | 20.0 ps | 32.4 ps |
| TDC front end, one sample | 0.40 ps | 0.54 ps | 0.26 ps |
| divider output driver | 0.11 ps | 0.17 ps | 0.08 ps |
| CPU time | 3.6 min | 3.5 min | 3.5 min |

The DCO's design budget (L(1 MHz) at most -90 dBc/Hz, 8 ps rms of the jitter in the loop) was missed by 9 to 13 dB on the first cut, as recorded in `doc/failures/noise-dco-phase-noise.md`. The high-pass figure is only a preview of the loop, which the model computes with its own transfer function. The TDC and divider together stay under their 1 ps budget.

On the resized DCO (wire loads on the ring, a stronger starving mirror), the noise step of one `signoff sim` of the `model` bench gave the figures below (schematic, estimates from simulated sensitivities). The budget is still missed, by 4 to 8 dB.

| figure | tt | ss | ff |
|---|---|---|---|
| codes (coarse, fine) | 12, 112 | 20, 105 | 8, 93 |
| `dco_l1m_dbc` | -83.6 | -85.7 | -82.4 |
| `dco_period_jitter_fs` | 1477 | 1299 | 1639 |
| `dco_flicker_corner_hz` | 0.97 MHz | 0.60 MHz | 1.14 MHz |
| `tdc_noise_fs` (trimmed TDC) | 299 | 432 | 188 |
| `div_noise_fs` | 114 | 174 | 82 |
| CPU time | 191 s | 186 s | 202 s |

![L(f) by source at tt](plots/noise_tt.png)

The plot is drawn by `doc/plots/make_noise_plot.sh` from the bench's `noise_profile.txt` of the tt run above.

## Output

`OUTDIR/noise.txt` holds one `name value` line a figure, and `OUTDIR/noise_profile.txt` holds L(f) by source from 1 kHz to 100 MHz (`offset_hz total local_white local_flicker common_white common_flicker`, dBc/Hz).

| name | unit | meaning |
|---|---|---|
| `dco_coarse`, `dco_fine` | | codes of the run |
| `dco_freq_mhz`, `dco_carrier_mhz` | MHz | carrier of the kicked runs |
| `node_capacitance_ff`, `node_swing_v`, `qmax_fc` | fF, V, fC | normalization of Γ |
| `kick_charge_fc` | fC | charge of a single kick |
| `isf_kicks`, `isf_gamma_rms`, `isf_gamma_dc`, `isf_gamma_peak`, `isf_linearity_pct` | | the ISF and its doubled-kick check (in % of the peak) |
| `isf_dc_from_current`, `isf_dc_check_pct` | | Γ dc from the constant-current run, and its difference from the kicks' in % of Γ rms |
| `dco_l1m_dbc` | dBc/Hz | L at 1 MHz, all sources |
| `dco_l1m_local_white_dbc` and the three other terms | dBc/Hz | L at 1 MHz of each term |
| `dco_period_jitter_fs` | fs | rms jitter of one 1 ns period, white part |
| `dco_flicker_corner_hz` | Hz | phase-noise 1/f³ to 1/f² corner |
| `local_current_white_pa_rthz`, `common_current_white_pa_rthz` | pA/√Hz | median white current noise of each group below 10 MHz |
| `local_current_corner_hz`, `common_current_corner_hz` | Hz | median current-noise corner of each group |
| `dco_free_jitter_ps`, `dco_hp2m_jitter_ps` | ps | integrated jitter over 10 kHz to 50 MHz, free-running and through a first-order 2 MHz high-pass |
| `tdc_noise_fs`, `tdc_nodes`, `tdc_worst_fs` | fs | TDC front-end timing noise per sample |
| `div_noise_fs`, `div_nodes`, `div_worst_fs` | fs | divider output timing noise per edge |
| `noise_cpu_s` | s | CPU time of the bench's ngspice and measurement runs |

The arithmetic is in the measurement library (`kick_response`, `summarize_isf`, `fit_noise`, `read_noise_summary`, `phase_noise_terms`, `integrated_jitter`, `switching_jitter`) behind the `isf`, `pnoise`, `jitter` and `edgenoise` commands of `whelk_measure`, and is tested on synthetic inputs in `test_noise` and `test_noise_cli`.

## What the estimate leaves out

Supply and substrate noise, the clock buffer, and the TDC's chain and flops are not included. The bias points are quasi-static, so the noise of a device is taken as that of its DC state at each phase. The ISF is that of one ring node, taken as the same at all three.

## References

- A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical oscillators", IEEE Journal of Solid-State Circuits, 1998, for the ISF, q_max and the 1/f² and 1/f³ regions.
- A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and phase noise in ring oscillators", IEEE Journal of Solid-State Circuits, 1999, for the ring's independent and common sources.
- Optimization of phase-locked loop circuits via geometric programming, Section IV-C (accumulated jitter), which uses the same time-variant model and also counts the oscillator's own devices and its bias converter as separate contributions.
- Design of a PLL with a five-stage current-starved VCO (0.18 µm, 1.8 V), Section 2.3, for the current-starved stage whose starving devices set both the frequency and, here, most of the noise.
