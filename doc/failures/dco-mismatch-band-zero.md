# Mismatch samples missed band 0 when it was counted

On the low-noise DCO all ten mismatch samples of the `dco` bench at tt failed with "table lacks coarse 0 at fine 0, the bottom of a counted band", so `band_overlap_mismatch` had no figure.

## Cause

A sample sweeps only the seams that the overlap row counts: the top of the last band estimated below 0.5 GHz, every band above it, and the bottom of the first band above 1.0 GHz. The sweep started that search at band 0 and kept it when no band lay below 0.5 GHz, so it took only the top of band 0. On the split DCO band 0 runs from 383 to 510 MHz at tt, so it is counted, and the overlap tool needs its bottom too.

## Fix

When no band lies beyond an end of the counted range, the sweep takes the whole of band 0 (or band 31) there. A hand run of sample 1 at tt then gave 0.3705, and the ten samples at tt gave 0.360 to 0.442 (`signoff sim` of the `dco` bench, schematic).
