# TDC bubbles from alternating tap polarity

The first chain was a single inverter line with every inverter tapped, so the taps alternated between rising and falling edges and odd taps reached their flops through an extra inverter. The TSPC flop does not sample the two polarities alike. A rising tap was still taken as passed when it crossed up to about 30 ps after the clock edge, because the precharged node had not yet discharged when its input fell. A falling tap had to cross more than about 50 ps before the clock, because its first stage must pull up through the series pmos pair. Near zero phase error this gave words such as q0..q3 = 1101, a count of 3 at both +1 ps and -1 ps, and steps of two codes.

The chain is now pseudo-differential. A second inverter line is launched by a NAND on the complementary inputs at the same time as the NOR launches the first, and small cross-coupled inverters between the two lines (0.3u/0.45u against 4.8u/7.2u stages) keep them complementary. Each stage has one rising output, and its flop takes that one, so every flop sees the same edge and the word is a clean thermometer. Pass gates on the complementary inputs set the launch skew between the lines, which shows as alternating step widths when it is off. With both lines matched the 16 steps stay within about ±2 ps of the mean at tt.

The flops keep their late sampling of rising taps (about 30 ps after the clock, and later for a slower clock edge). Seven launch inverters in each line move the first tap against the clock path to set the zero of the transfer.
