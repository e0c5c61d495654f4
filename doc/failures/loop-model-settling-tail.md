# Model settles faster than the settling run

With the trimmed TDC, the reference dither and the sigma-delta, the `loop` bench compares the loop model with the settling run after the same 300 ps step. One `signoff sim` at three corners gave settling times of 150 against 140 ns at tt, 320 against 540 ns at ss and 170 against 240 ns at ff (model against settling run), and overshoots of 29.0 against 23.1, 20.3 against 30.2 and 47.5 against 44.7 %. Only tt settling and ff overshoot are within the 20 % that the specification asks.

In the settling run the phase error falls past its final value and stays near -40 ps for about 30 cycles before it creeps back, and the last 64 cycles settle 12 to 31 ps below zero. The model, whose TDC takes the code edges, step and sign offset that the `tdc` deck measures, shows no such tail. The central code that the loop sees is likely offset from the deck's, because the central codes move with the input edges and the settling run drives `div` from the stand-in's kit buffer rather than from the divider's output stage.

Not traced further yet. The next step is to read the TDC words of the settling run against the phase error at each cycle, which gives the code edges as the loop sees them.
