# whelk

whelk is a per-tile clock generator for a many-core SoC in IHP SG13G2. It is an integer-N all-digital PLL that multiplies a 100 MHz reference by N = 5 to 10, so it gives six DVFS points from 0.5 to 1.0 GHz. A flash TDC compares the reference with the divided clock, a proportional-integral filter in SystemVerilog turns the TDC word into a fine code, and a current-starved ring DCO with coarse and fine current DACs closes the loop. The loop gain is normalized on chip from the TDC step and the DCO gain, so the 2 MHz bandwidth holds over divide ratios and corners.

```
            +-------+  sign, q[15:0]   +----------------------------+  coarse[4:0], fine[7:0], en
 ref ------>|  tdc  |----------------->|  controller (rtl/)         |-------------------------+
        +-->|       |                  |  pi_filter, gain_norm,     |                         v
        |   +-------+                  |  lock_detect               |  nbias +-------------------+     +--------+
        |                              |                            |  +---->| dco: DACs + ring  |---->| clkbuf |--> clk_out
        |   +---------+  div           |                            |  |     +-------------------+     +--------+   200 fF
        +---| divider |--------------->|                            |  |              |
            | /5..10  |<-- ratio, run -|                            |  |              |
            |         |<---------------------------------------------------------------+
            +---------+                +----------------------------+  |
                                              bias (beta multiplier) --+
```

The supply is 1.2 V ±5% and the die runs from -40 to 125 °C. The circuits are hand-written ngspice subcircuits on sg13_lv devices with kit rppd resistors, MIM capacitors and an HBT.

## Results

RESULTS_TABLE

Every figure names the run that made it. "schematic" means the transistor netlist simulated with junction areas and estimated wire loads; nothing is extracted from a layout yet. The rows that are not met, and the parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf cell a file (`bias`, `dco`, `tdc`, `divider`, `clkbuf`) and `whelk_analog.sp`, the level that wires them |
| `benches/` | ngspice decks and bench scripts, the controller wrapper for `d_cosim`, and the behavioural stand-ins used only to bring the loop deck up |
| `rtl/` | the controller's SystemVerilog |
| `model/` | C++17: the measurement tool `whelk_measure` and the z-domain loop design `whelk_loop_design`, with their tests |
| `tests/` | the Icarus benches of the logic (`tests/rtl`), inputs the project writes (`tests/cases`), and files from elsewhere (`tests/fixtures`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes, the design review table and the design failures met so far |

## Commands

The tests:

    make test

The closed transistor loop at the typical corner:

    make loop-tt

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

## Tools

The project needs these tools, which the machine provides: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, CMake and a C++17 compiler. Sign-off uses `signoff`, the team's sign-off command, which judges every figure against the specification's limits in `signoff/whelk.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.
