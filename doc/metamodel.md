# DCO metamodel

The loop model does not simulate the ring. It takes the DCO frequency from a polynomial in the coarse code, the fine code, the supply and the temperature, fitted at each corner to ngspice runs of the bias and DCO cells. The method follows "A guide to fast PLL design with polynomial metamodels and bee colony optimization", Sections 8 and 9: Latin hypercube samples of the inputs, stepwise regression over polynomial terms, and RMSE and σ on a separate set of samples. `benches/metamodel.sh` makes the samples and the fit for the corner it is run at, and `whelk_fit` (sources in `model/meta/`) does the sampling plan, the frequency measurement and the fit.

## Sampling

Every corner gets 66 samples from a Latin hypercube with seed 1. Each input is split into 66 equal strata, and every stratum of every input holds exactly one sample. The coarse and fine codes are drawn over [0, 32) and [0, 256) and rounded down, so each coarse code is drawn one to three times (mostly twice). The supply spans 1.14 to 1.26 V at every corner. The temperature spans the corner's own temperature ±20 °C, cut to -40 to 125 °C, which gives these windows:

| corner | process | temperature window |
|---|---|---|
| tt | tt | 7 to 47 °C |
| ss | ss | 105 to 125 °C |
| ff | ff | -40 to -20 °C |

A sample whose index leaves a remainder of 2 when divided by 3 (2, 5, 8, ...) is held out of the fit, so 44 samples train the polynomial and 22 check it. The plan is random in order, so this split is as good as a random third and is the same on every run.

## Simulation

The deck is built from the `dco` bench's deck pieces. The bias and DCO cells sit on the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, every code pin and enable is held by a source behind 50 Ω, and the output drives a kit buffer and 20 fF. The codes are DC in every sample, so kit buffers on the pins, which the `dco` bench keeps only where a pin switches or a mismatch sample needs them, only added run time: without them the 66 samples at tt took 115 to 119 s of CPU against 158 to 163 s with them, run side by side on the shared machine. The held-out RMSE moved from 2.354 to 2.360 MHz and the bias from 0.146 to 0.166 MHz. One ngspice process runs all samples in a `.control` script. For each sample it sets the supplies and code levels with `alter`, sets `option temp`, runs a transient from the operating point with one ring node started low, and writes `v(out)`. The codes are DC, so the DACs have settled in the operating point and only the ring has to start.

`whelk_fit measure` takes the rising crossings of `v(out)` through half the sample's supply, drops the first, and gives the mean frequency over the rest. The first period still carries the start of the ring (it read 0.1% slow in a hand run at tt). A sample fails when it has fewer than two edges after the first or fewer than 50 time steps a cycle.

A fixed time step and stop time would waste most of the run on the fast samples, so a pilot run comes first. It simulates the four code corners and the middle code (16, 128) at the corner's supply and temperature, and the middle code again at the other end of the supply range. From these the bench estimates each sample's frequency f (bilinear in the codes, a parabola in the coarse code through the middle, and a linear supply term) and gives the sample a maximum step of 1/(50 · 1.15 · f) and a stop time of 3.3 · 1.15 / f. The estimates came within 4% of the measured frequencies at tt, 6% at ss and 8% at ff, so the margins of 1.15 leave room. A whole corner then takes about 2 to 2.5 minutes of CPU, nearly all of it in ngspice (see the failure note on the metamodel run time).

## Fit

The inputs are scaled to [-1, 1] over their sampled ranges (the codes over 0 to 31 and 0 to 255). The candidate terms are all monomials of total degree up to 3 with the supply and the temperature each up to degree 2, 33 in all. Degree 3 covers what the DCO does. The band frequency bends over at the top of the coarse range, and the fine range shrinks from about 116 MHz at coarse 0 to 51 MHz at coarse 31 (pilot runs at tt), which needs the c·f and c²·f terms. The supply moves the frequency by 5 to 9% over its range and the temperature by under 1% over its window, so a quadratic in each is plenty. Degree 4 was tried on the same samples and gained little (see below).

The regression is forward-backward stepwise on partial F-tests, with least squares by Householder QR. It starts from the constant, adds the candidate with the largest F when its p-value is below 0.05, and then drops the weakest term while its p-value is above 0.10. On noisy data that entry level lets in about one noise term a fit, and 0.05 / 33 recovers the exact terms (`doc/failures/model-stepwise-spurious-terms.md`). The samples here carry no noise, though. Their residual is lack of fit, so a term that looks weak on an F-test is still real, and at the strict level the held-out RMSE at tt was 4.2 MHz against 1.2 MHz at 0.05. The held-out third is what guards against overfitting. The comparison of entry levels and degrees is in `doc/failures/model-metamodel-strict-entry.md`, and `whelk_fit fit --p-enter` sets the level.

We fit the frequency in MHz, not its log or the period. The ring frequency is close to a straight line in the DAC current, and the log of it fitted the tt samples with a held-out RMSE of 9.1 MHz against 1.2 MHz for the frequency itself (`doc/failures/model-metamodel-log-response.md`). The period would bend the line the same way.

The figures come from the 22 held-out samples, with the residual r = model − simulation in MHz:

| figure | definition |
|---|---|
| `fit_rmse_mhz` | √(mean r²) |
| `fit_sigma_mhz` | sample standard deviation of r (n − 1) |
| `fit_bias_mhz` | mean r |
| `fit_max_error_mhz` | largest \|r\|, with its sample in `fit_worst_sample` |

Because σ is taken about the mean, a bias b gives RMSE² ≈ σ² + b², so RMSE above σ shows a bias. Note that Section 9 of the guide defines σ as the spread of \|r\| about the RMSE, which reads differently on the same residuals.

## Results

On the resized DCO, from the metamodel step of one `signoff sim` of the `model` bench at tt, ss and ff (schematic):

| corner | RMSE | σ | bias | largest error | samples (held out) | terms | CPU |
|---|---|---|---|---|---|---|---|
| tt | 2.35 MHz | 2.40 MHz | +0.15 MHz | 4.88 MHz | 66 (22) | 11 | 180 s |
| ss | 1.44 MHz | 1.39 MHz | +0.50 MHz | 3.53 MHz | 66 (22) | 13 | 176 s |
| ff | 2.06 MHz | 1.88 MHz | +0.94 MHz | 4.61 MHz | 66 (22) | 12 | 176 s |

With the code pins held through 50 Ω in place of kit buffers, hand runs of the `model` bench on the same schematic gave 2.36 MHz RMSE, 2.41 MHz σ and +0.17 MHz bias at tt, and 1.44 MHz, 1.39 MHz and +0.50 MHz at ss, with the same terms, in 149 and 150 s of CPU on the loaded shared machine.

On the first cut of the DCO, before its wire loads and resize, the same script run as a command bench of its own gave 1.18, 0.88 and 1.61 MHz RMSE with 16, 15 and 16 terms. The resized ring spans a wider range (up to 2 GHz at ff), so the same relative error reads larger in MHz. The held-out bias of +0.15 to +0.94 MHz has not been explained. The three corners share one plan apart from the temperature window, so the held-out codes are the same at every corner and the bias is one observation rather than three. The terms chosen on the first cut were:

| corner | terms |
|---|---|
| tt | 1, c, f, v, t, c², c·f, c·v, c·t, f·v, v², v·t, c³, c²·f, c²·v, c²·t |
| ss | 1, c, f, v, t, c², c·f, c·v, c·t, f·v, v², v·t, c³, c²·f, c²·v |
| ff | 1, c, f, v, c², c·f, c·v, c·t, f², f·v, v², c³, c²·f, c²·t, f³, f²·v |

The metamodel of the extracted DCO is not made yet.

## Files and use

`bash benches/metamodel.sh OUTDIR` runs in a command-bench environment (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_CORNER`, `$SIGNOFF_TEMP` and `$SIGNOFF_VDD` set), writes everything into OUTDIR (default `$SIGNOFF_DIR`) and prints the figures above with `fit_samples`, `fit_terms` and `metamodel_cpu_s`. The fit is `OUTDIR/dco_fit.txt`. `METAMODEL_SAMPLES` and `METAMODEL_SEED` change the plan for a trial run.

| command | does |
|---|---|
| `whelk_fit lhs --samples N --seed S --vdd LOW,HIGH --temp LOW,HIGH --out PLAN` | writes the plan |
| `whelk_fit measure PLAN --waves 'sample_%d.dat' --out SAMPLES` | adds the frequency of each sample |
| `whelk_fit fit SAMPLES --out FIT` | stepwise fit and held-out figures |
| `whelk_fit eval FIT --coarse C --fine F --vdd V --temp T` | prints `freq_mhz` |

The plan and sample files start with `whelk_samples 1`, a `range` line for each input, the seed and a `columns` line, then one row a sample. The fit file of the ss run starts like this:

```
whelk_metamodel 1
response frequency_mhz
range coarse 0 31
range fine 0 255
range vdd 1.14 1.26
range temp_c 105 125
samples 66
train 44
held_out 22
rmse_mhz 0.88390794533840866
sigma_mhz 0.76298094805784467
bias_mhz 0.47498866777046217
max_error_mhz 2.132249181184136
worst_sample 65
train_rmse_mhz 0.59591463012461443
terms 15
term 0 0 0 0 867.16121591954072
term 1 0 0 0 399.2439072288293
...
end
```

Each `term` line holds the powers of coarse, fine, supply and temperature, then the coefficient on the scaled inputs. A file without its `end` line, with a term count that does not match, or with an unknown key is refused. In C++ the model is read with `whelk::meta::Metamodel::read(std::istream&)` (header `meta/metamodel.hpp`, library `whelk_meta`), and `frequency_mhz(coarse, fine, vdd, temp_c)` gives the frequency. It throws `whelk::measure::Error` for a point outside the fitted ranges, since the polynomial is not meant to extrapolate.
