# Noise bench's TDC front end left the new enable floating

The noise bench copies the TDC's input stages out of the cell into a small deck of their own, with the ports `ref`, `div` and the dither selects. When the TDC got its `en` input, the copied input gates (`tdc_input`, a NAND of the input and `en`) took `en` as an internal node of the copy with nothing driving it. At ss the deck found no operating point (`ngspice reported a failure in noise_tdc.log`, model bench), while at tt it converged on whatever the floating gates settled to, so its TDC edge noise there meant nothing.

The bench now looks for an `en` port on the `tdc` subcircuit and, when there is one, passes it into the copy and ties it high, as the loop does while the TDC is in use.
