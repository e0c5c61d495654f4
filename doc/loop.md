# Closed loop on transistors

The loop deck (`benches/loop_deck.sp`) closes whelk with every analog block on transistors. `circuits/whelk_analog.sp` wires the five leaf cells and puts an estimated wire capacitance on every net that leaves a cell. The controller is the product RTL (`pi_filter`, `gain_norm`, `lock_detect`) inside a small wrapper, `benches/loop_ctrl.sv`, that ngspice runs in Icarus through `d_cosim`. The wrapper only sequences the bench: it presets the codes and the calibration results, starts the DCO once the gains are ready, and releases the divider four reference cycles later.

## What sits between the blocks

The reference is a 100 MHz pulse with 100 ps edges behind 50 Ω and a kit `sg13g2_buf_1`. The buffered reference feeds the TDC and, through an `adc_bridge`, the controller. Every controller output reaches its analog pin through a `dac_bridge` and a kit `sg13g2_buf_1`, and the bridges have 10 ps delays in place of the XSPICE default of 1 ns. The bias is enabled with the reset release from the always-on supply and settles while the gains are computed. The clock output drives 200 fF, which stands for the tile's clock wiring outside the IP. The analog blocks have a supply source of their own, so its current is the analog power. The kit buffers and the reference path run from a second supply.

Integration is trap with a 20 ps limit (50 steps a cycle at 1 GHz) and KLU.

## The loop bench

`benches/loop.sh` is the `loop` bench of `signoff/whelk.toml`. At the corner that it is given, it:

1. finds the codes for 1.0 GHz with `benches/dco_codes.sh` (a short DCO run), and the calibration presets r (the design TDC step over the reference period) and c (the measured fine gain as divided counts per code at N = 5 over 512 cycles);
2. runs the deck with the filter frozen up to the first divided edge, which gives the natural phase of that edge against its reference edge;
3. runs the closed loop for 125 reference cycles, with every reference edge after the release moved so that the first compared edges are 300 ps apart, the divided clock late;
4. measures the run with `whelk_measure`.

| figure | meaning |
|---|---|
| `locked` | 1 when the lock flag is up at the end and each of the last 64 TDC words has k ≤ 2 |
| `k_max_last64` | largest k of the last 64 words |
| `settling_ns`, `overshoot_pct` | response of the transistor loop to the 300 ps start error, from the reference and divided edges |
| `spur_dbc` | largest phase-modulation sideband at 100 MHz offsets of `clk_out`, over the last 500 ns |
| `analog_power_mw` | supply power of the analog blocks over the last 500 ns, locked at 1.0 GHz |

The words are read from the transistor TDC outputs at each falling reference edge, where the controller reads them.

Settling and overshoot are left out when the response has not settled by the end of the run; `locked` and the power are still given. The model that these figures will be compared with is not built yet.
