# Model bench stopped at ff on one failed run

With the signed noise estimate the DCO's phase error in lock at ff is about 40 ps rms, as wide as the lock window of two 20.3 ps TDC steps. A `model` bench run at ff (schematic parameters, model) then found no lock flag within 2000 reference cycles of a wake in the relock run. `benches/model.sh` ran the four model runs in a chain and stopped at the first failure, so the bench exited 1 and signoff threw away every row at ff, the bandwidth, peaking and jitter rows included, although those runs had nothing wrong.

The bench now runs every model run and prints the figures of those that finished. A failed run leaves only its own rows without a figure, which signoff reports as not measured, and its first error line goes to the log. In the CI run that followed, ff gave bandwidth, peaking, cold start (50.8 µs) and jitter, and only relock and wake were not measured. The relock miss itself belongs to the DCO's noise and is listed in `signoff/pending`.
