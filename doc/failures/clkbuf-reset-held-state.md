# clkbuf held its enable through a reset

A reset lowers `gate` and `en` together, with no gate drain first. When it came while the gate was open, the ring stopped and parked high, and the synchroniser and enable latch in clkbuf kept their open state because they are clocked by the ring itself. The output then followed the parked ring and stayed high through the whole reset. At the restart the held ones ran out through the latch, so one pulse reached the clock tree at the reset codes (about 0.9 GHz) although `gate` was low.

The `clkbuf` bench's reset case shows it on the cell without a clear. With the DCO stand-in parked high, `en` and `gate` falling 1.55 ns later and the ring restarting 4.45 ns after that, `out` stayed high for 4.94 ns, until the first falling edge of the restart, and passed one pulse (`stuck_high_ns` 4.94, `restart_pulses` 1, schematic, `signoff sim` at tt).

## Fix

The cell now has an `en` pin, wired to the DCO enable. While `en` is low, a small device pulls each storage node of the two flops and the latch to its closed state (the master node high, the slave node low, and the latch node `enb` high, which turns the gating NOR off). Each device only has to overpower a weak hold loop, because with `gate` low the data paths already agree with the clear. They add drain capacitance to the regenerating loops but no series device. The gate sweep reads 0.499 and 0.498 of a period at tt and ff as before, but at ss the added capacitance moved the first flop's balance point onto the sweep's grid (see the note on the gate sweep tail at ss). In normal operation the gate has drained before `en` falls, the state is already clear, and the clear changes nothing.

With the clear, the same case gives `out` falling 0.44 ns after `en` at tt, 0.62 ns at ss and 0.32 ns at ff, and no pulse after the restart. The fall is set by the latch pull-up charging `enb` and the small NOR device `xng2` pulling the driver input low, since `in` is parked high. Clearing only the latch was not enough. It brought `out` down in 0.43 ns at tt, but the flops still held ones and passed a pulse at the restart.

A reset that arrives while the ring is still running cuts the pulse in flight, as any asynchronous stop of the ring does. The clear assumes `gate` is low whenever `en` is low, which the controller guarantees.
