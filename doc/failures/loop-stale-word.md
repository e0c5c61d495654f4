# Stale TDC word acted on at the release

The controller wrapper enabled the filter at the release, so the first update used the word captured half a cycle before the first divided edge. With no divided edge the TDC flops are never clocked and hold whatever they held, which in the settling pre-run was a saturated word (e = +33 half steps). With the gear shift on, that would have moved the fine code by about 70 codes before the first real comparison.

The wrapper now enables the filter only for words captured after a divided edge has been seen. The first trace line of the settling run at tt (schematic TDC, behavioural DCO and divider) still shows the stale word (e = 33) and the fine code stays at its preset until the first real word (e = +21, the 300 ps start error) is applied. The product controller will need the same rule at every release, which is listed as open until the controller top exists.
