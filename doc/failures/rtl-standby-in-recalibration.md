# whelk_ctrl: standby in a recalibration left the DCO running

A recalibrate command sends the sequencer back to the bias wait with the DCO
still enabled. The bias wait took a standby request as the restore request
of a reset and parked in restore, which keeps the DCO and the controller
clock running. Locked at N = 10, recalibrated and sent to standby 20 cycles
later, the DCO gave 10,007 edges in 1000 reference cycles of standby in the
`logic` bench (the Verilated RTL around the loop model on the tt plant). A search or calibration also ignored standby until it ended.

Standby is now taken in every state through the gate drain. The bias wait
parks in restore only before the first DCO start after reset. The drain
sends the search and calibration blocks back to idle, since a block that
was left running would later end with a stale result. The wake starts the
dropped sequence again from the DCO start.
