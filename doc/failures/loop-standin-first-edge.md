# Stand-in divided clock fired at the release

The first settling pre-run put the stand-in's first divided edge 9.8 ns ahead of the reference edge it should meet, so the bench stopped on its range check. The stand-in is an XSPICE `d_osc` held at 1 Hz until `run` rises. A short deck with the same model showed that, held like this, it gives a rising edge at the instant its frequency is raised and then one every period, and that it leaves out its own `rise_delay`. With `init_phase` changed the first edge moved by odd amounts or went missing, so the phase setting was no way out.

The stand-in now takes the oscillator's edges through a `d_buffer` that carries the measured divider delay, and ANDs them with `run` delayed by half a divided period. The edge at the release is dropped and the first edge that passes comes one divided period after the release, as in the transistor divider (the same short deck, with the stand-in alone and the kit's buffer at tt, gave 10.38 ns after `run` for 1.001 GHz and N = 10 with a 323 ps delay).
