* standin_tdc: behavioural 16-tap TDC with a 30 ps step for loop bring-up, never signed off
.subckt tdc vdd vss en ref div dth0 dth1 dth2 sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
* The enable and the dither inputs are not modelled.
ain [ref div] [ref_d div_d] standin_tdc_adc
.model standin_tdc_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* first and last edge
afirst [ref_d div_d] first standin_tdc_or
.model standin_tdc_or d_or rise_delay=1p fall_delay=1p
alast [ref_d div_d] last standin_tdc_and
.model standin_tdc_and d_and rise_delay=1p fall_delay=1p

* delay chain
.model standin_tdc_stage d_buffer rise_delay=30p fall_delay=30p
a0 first t0 standin_tdc_stage
a1 t0 t1 standin_tdc_stage
a2 t1 t2 standin_tdc_stage
a3 t2 t3 standin_tdc_stage
a4 t3 t4 standin_tdc_stage
a5 t4 t5 standin_tdc_stage
a6 t5 t6 standin_tdc_stage
a7 t6 t7 standin_tdc_stage
a8 t7 t8 standin_tdc_stage
a9 t8 t9 standin_tdc_stage
a10 t9 t10 standin_tdc_stage
a11 t10 t11 standin_tdc_stage
a12 t11 t12 standin_tdc_stage
a13 t12 t13 standin_tdc_stage
a14 t13 t14 standin_tdc_stage
a15 t14 t15 standin_tdc_stage

* sampling flops, and the arbiter: ref already high at the div edge means ref was first
.model standin_tdc_flop d_dff clk_delay=20p set_delay=1p reset_delay=1p
as0 t0 last null null s0 null standin_tdc_flop
as1 t1 last null null s1 null standin_tdc_flop
as2 t2 last null null s2 null standin_tdc_flop
as3 t3 last null null s3 null standin_tdc_flop
as4 t4 last null null s4 null standin_tdc_flop
as5 t5 last null null s5 null standin_tdc_flop
as6 t6 last null null s6 null standin_tdc_flop
as7 t7 last null null s7 null standin_tdc_flop
as8 t8 last null null s8 null standin_tdc_flop
as9 t9 last null null s9 null standin_tdc_flop
as10 t10 last null null s10 null standin_tdc_flop
as11 t11 last null null s11 null standin_tdc_flop
as12 t12 last null null s12 null standin_tdc_flop
as13 t13 last null null s13 null standin_tdc_flop
as14 t14 last null null s14 null standin_tdc_flop
as15 t15 last null null s15 null standin_tdc_flop
asign ref_d div_d null null arb null standin_tdc_flop

aout [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 arb]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign] standin_tdc_dac
.model standin_tdc_dac dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
.ends
