# Stepwise fit took in spurious terms

The first stepwise regression added and dropped terms on the Bayesian information criterion. On the unit test's known polynomial (nine true terms in 60 training samples with 0.2 MHz of noise) it chose 12 terms, and on the logarithmic case 11 terms against 7. With 60 samples the criterion charges ln 60 = 4.1 for a term, so a term that only fits noise still enters about 4% of the time. Over the 24 or so wrong candidates of a degree-3 search that is about one spurious term a fit, and three came in here.

The fit now adds a term on a partial F-test when its p-value is below an entry level, and drops it again above twice that level. At 0.05 / m for m candidate terms (0.0015 for the 33 candidates of degree 3) the chance of any spurious entry stays near 5%, and the same test then picks exactly the true terms in both cases, with every coefficient within 0.4 of the truth. The bench does not use that level, because it underfits the simulated DCO (see `model-metamodel-strict-entry.md`).
