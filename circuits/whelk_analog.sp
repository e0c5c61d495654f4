* whelk_analog: bias, dco, tdc, divider and clkbuf wired as one analog block

* Wire loads are estimated at 0.2 fF/um of routed length, rounded up to 5 fF.
* The controller-side nets are counted from the edge of this block to the cell pins.
.subckt whelk_analog vdd vss ref bias_en en byp tdc_en run c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 r0 r1 r2 r3
+ dth0 dth1 dth2 gate div sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk_out

* cells
xbias vdd vss bias_en nbias bias
xdco vdd vss nbias en byp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 dco_out dco
xtdc vdd vss tdc_en ref div dth0 dth1 dth2 sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
xdivider vdd vss dco_out run r0 r1 r2 r3 div divider
xclkbuf vdd vss dco_out en gate clk_out clkbuf

* oscillator and clock nets
cw_nbias nbias vss 10f      $ bias to DCO mirror, about 50 um
cw_dco_out dco_out vss 10f  $ ring restorer to divider and clkbuf inputs, about 50 um
cw_div div vss 10f          $ divider to TDC and out to the controller, about 50 um
cw_ref ref vss 10f          $ reference buffer to the TDC, about 50 um
cw_clk_out clk_out vss 5f   $ clkbuf to the block edge, about 25 um; the clock tree is the load beyond

* enables
* The bias has its own enable so that it can settle before the ring starts and stay
* up while the DCO is stopped.
cw_bias_en bias_en vss 10f  $ controller edge to the bias, about 50 um
cw_en en vss 10f            $ controller edge to the DCO, about 50 um
cw_byp byp vss 10f          $ coarse-filter bypass strobe, controller edge to the DCO, about 50 um
cw_tdc_en tdc_en vss 10f    $ controller edge to the TDC input gates, about 50 um

* coarse and fine codes to the DCO DACs, about 75 um each
cw_c0 c0 vss 15f
cw_c1 c1 vss 15f
cw_c2 c2 vss 15f
cw_c3 c3 vss 15f
cw_c4 c4 vss 15f
cw_f0 f0 vss 15f
cw_f1 f1 vss 15f
cw_f2 f2 vss 15f
cw_f3 f3 vss 15f
cw_f4 f4 vss 15f
cw_f5 f5 vss 15f
cw_f6 f6 vss 15f
cw_f7 f7 vss 15f

* ratio and run to the divider, about 50 um each
cw_run run vss 10f
cw_r0 r0 vss 10f
cw_r1 r1 vss 10f
cw_r2 r2 vss 10f
cw_r3 r3 vss 10f

* reference dither to the TDC and output gate to clkbuf, about 50 um each
cw_dth0 dth0 vss 10f
cw_dth1 dth1 vss 10f
cw_dth2 dth2 vss 10f
cw_gate gate vss 10f

* TDC word and sign to the controller edge, about 75 um each
cw_sign sign vss 15f
cw_q0 q0 vss 15f
cw_q1 q1 vss 15f
cw_q2 q2 vss 15f
cw_q3 q3 vss 15f
cw_q4 q4 vss 15f
cw_q5 q5 vss 15f
cw_q6 q6 vss 15f
cw_q7 q7 vss 15f
cw_q8 q8 vss 15f
cw_q9 q9 vss 15f
cw_q10 q10 vss 15f
cw_q11 q11 vss 15f
cw_q12 q12 vss 15f
cw_q13 q13 vss 15f
cw_q14 q14 vss 15f
cw_q15 q15 vss 15f

.ends
