# Loop model ran with its dither dead

Every model run gave a dither code of 0 at every edge, so the bandwidth, peaking, jitter, relock and cold-start figures of the model were all made without the reference dither. The engine held `rst_n` low for two reference cycles. A Verilated model starts with `rst_n` at 0, so the `negedge rst_n` of the controller's flops never fires and each flop resets only on a clock edge of its own inside reset. The dither's LFSR in `dither.sv` is clocked on the falling edge of the gated controller clock. The clock gate opens at the first rising edge, so the gated clock first pulses at the second rising edge (20 ns), and its falling edge at 25 ns came in the same evaluation in which `rst_n` rose. The LFSR then took the shift branch from its all-zero start instead of the seed, and an LFSR at 0 stays there. Icarus takes the step of `rst_n` from x to 0 as a falling edge, so the RTL benches seeded it and never showed the fault.

The engine now holds reset for three cycles and refuses fewer. The falling edge at 25 ns then comes with `rst_n` still low and loads the seed. Each model run with the dither on fails when the dither stays 0 over its record, and the logic bench counts a cold start whose dither never left 0 as a miss. `test_sim_dither` replays the model's own controller inputs into `whelk_ctrl` in Icarus and compares the dither at every edge, from the reset up to 20 edges past the divider release. With two reset cycles it reads 0 at all six non-zero edges of that window.
