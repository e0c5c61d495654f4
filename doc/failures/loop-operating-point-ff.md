# No operating point for the loop deck at ff

On the low-noise DCO the transistor pre-run of the `loop` bench stopped at ff before its first time step. ngspice's dynamic and true gmin stepping failed, source stepping failed with `singular matrix: check node xana.xdco.enb`, and the transient operating point then gave up on the bias HBT (`Timestep too small ... xana.xbias.xq1`). The same deck found its operating point at tt and ss.

## Cause

Hand runs of the ff pre-run deck, with `op` in place of the transient, narrowed it down (schematic of every block, both the first cut of the split DCO and the cut with the NMOS copy at twice the diode current):

| deck | operating point |
|---|---|
| as the bench wrote it | fails |
| without the `.ic` on the coarse pins | fails |
| `.options itl1=500 itl6=200` | fails |
| DCO enable held low | found by dynamic gmin stepping |
| bias and DCO alone, as the `dco` bench has them, at the same codes | found by dynamic gmin stepping |
| `.nodeset` on `pslow`, `nslow` and `nf` from the run above | found by dynamic gmin stepping, transient runs |

The three nodes are the coarse and fine filter nodes, each behind about 1 MΩ of `rppd`. Our reading is that gmin stepping holds them far from their voltages until gmin falls below about 1 µS, and the last steps then move every starving current of the enabled ring at once, which the whole deck at -40 °C did not survive. The cell is not at fault. The whole deck converges with the DCO disabled, and the bias and DCO alone converge enabled, as they do in every `dco` bench run.

## Fix

Before its transistor runs, the loop bench finds the operating point of the bias and DCO alone at the preset band and fine code 0, which are the codes that the loop deck holds at its own operating point. It then sets every node of the DCO that carries a filter capacitor (`nf`, `nc`, `pslow`, `nslow`) by `.nodeset` in the loop deck. A nodeset only guides the search, so the operating point is still the deck's own.

## Again with the sense-amplifier TDC

With the TDC rebuilt on sense-amplifier flops, the same failure came back at ff in the `loop` bench's preset-point deck, with the nodesets in place: gmin and source stepping failed and the transient operating point gave up on `xana.xbias.xq1` at -40 °C, while tt and ss found theirs. In hand runs of that deck, Gear integration, a 1 ps first step and 100 gmin and source steps all failed the same way, and `.options rshunt=1e12` found the operating point and ran to the first divided edge. A 1 TΩ shunt on every node draws 1 pA at 1 V, a millionth of the current through the DCO's 1 MΩ filter resistors, so the preset-point deck and the loop deck now carry it.

The shunt was enough for the preset-point deck, whose TDC enable is held high, but not for the loop deck's transistor runs, where the enable comes from `d_cosim` and is low at the operating point: there source stepping stopped on `xana.xtdc.xs2.nodeb` and the transient operating point failed again at ff. Those runs now hold the TDC enable high through a kit buffer from the start, as they hold the DCO's `en`, since the TDC is in use for the whole of them.
