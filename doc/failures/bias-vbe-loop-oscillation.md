# Vbe-over-R loop oscillated

The CTAT branch forces the HBT's Vbe across an rppd resistor with a feedback loop through the HBT collector, an NMOS gain stage and the PMOS that drives the resistor. In the first version the gain stage had a current-source load, so the loop had three high-impedance nodes and a MIM capacitor on the wrong one. It settled into a relaxation oscillation of about 250 ns period, with the HBT saturating on every cycle, and the reference current swung by 40 %.

The gain stage now has a diode-connected PMOS load, so its output is a low-impedance node, and the gain device is long (0.3/8 um) to keep its transconductance low. The dominant pole is a 35 x 35 um MIM capacitor on the collector node. A start-up transient from `en` now settles without ringing in about 250 ns at the typical corner.
