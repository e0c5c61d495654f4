# Loop start phase does not follow the reference delay

The loop bench has to start with the divided clock 300 ps late on the first compared edges. The first plan delayed the whole reference train after a pre-run had measured the natural phase. That cannot work, because the controller releases `run` on a rising reference edge and the divider starts on the DCO edges after it. A shifted reference moves the release by the same amount, so the first divided edge keeps its place against the reference. With the transistor divider at tt it lands 950 ps late (N + 1 DCO edges counted from the release, plus the bridge, buffer and flop delays), far outside the 320 ps range of the TDC.

The reference is now two 100 MHz pulse trains in series. The first carries the edges up to and including the release edge, and the second starts one period later plus a shift. The pre-run (filter frozen) stops at the first divided edge and gives the natural phase, and the shift is that phase less 300 ps. Only edges after the release move, so the divider's start is the same in both runs and the first compared pair is 300 ps apart (checked on the stand-in loop: 300.35 ps).
