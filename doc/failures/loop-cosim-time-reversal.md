# Icarus runs ahead of ngspice after a rejected time step

A closed-loop run logs up to a few dozen lines `Error: time reversal (a->b) in Icarus Shim VPI!`, mostly at the release and near divided edges. ngspice rejected a time step after the Verilog side had already advanced to it. The shim does not roll Icarus back, so it applies the inputs of the retried step late by a - b, which was at most 9 ps in every run so far (15 lines in the transistor run at tt, 24 in the stand-in run).

The controller captures the TDC word half a reference period after its edge, so a few picoseconds of extra input delay does not change what it does. The loop bench therefore does not treat these lines as a failed run, but it fails when any gap exceeds 50 ps. Every other error line in the ngspice log still fails the run.
