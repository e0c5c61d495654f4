* settle_analog: bias and TDC on transistors around the behavioural DCO and divider

* The ports are those of whelk_analog, so the loop deck takes either. The wire
* loads are whelk_analog's on every net that is still there.
.subckt settle_analog vdd vss ref bias_en en byp tdc_en run c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 r0 r1 r2 r3
+ dth0 dth1 dth2 gate div sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk_out
+ fine_low=0 fine_mid=128 fine_high=255 freq_low=0.95e9 freq_mid=1e9 freq_high=1.05e9
+ ratio=10 delay=300p

* cells and stand-in
xbias vdd vss bias_en nbias bias
xtdc vdd vss tdc_en ref div dth0 dth1 dth2 sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc
xoscdiv vdd vss en byp run f0 f1 f2 f3 f4 f5 f6 f7 div standin_oscdiv
+ fine_low={fine_low} fine_mid={fine_mid} fine_high={fine_high}
+ freq_low={freq_low} freq_mid={freq_mid} freq_high={freq_high} ratio={ratio} delay={delay}

* There is no clock output in this run, so the gate only loads its driver.
rclk_out clk_out vss 1meg

* wire loads
cw_nbias nbias vss 10f
cw_div div vss 10f
cw_ref ref vss 10f
cw_bias_en bias_en vss 10f
cw_en en vss 10f
cw_byp byp vss 10f
cw_tdc_en tdc_en vss 10f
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
cw_run run vss 10f
cw_r0 r0 vss 10f
cw_r1 r1 vss 10f
cw_r2 r2 vss 10f
cw_r3 r3 vss 10f
cw_dth0 dth0 vss 10f
cw_dth1 dth1 vss 10f
cw_dth2 dth2 vss 10f
cw_gate gate vss 10f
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
