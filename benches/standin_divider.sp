* standin_divider: behavioural divide-by-10 for loop bring-up, never signed off

* The ratio pins are not read. Input edges are gated by run, so the count
* starts from zero on the first input edge after run rises.
.subckt divider vdd vss in run r0 r1 r2 r3 out
ain [in run] [in_d run_d] standin_divider_adc
.model standin_divider_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
agate [in_d run_d] gated standin_divider_and
.model standin_divider_and d_and rise_delay=1p fall_delay=1p
acount gated divided standin_divider_count
.model standin_divider_count d_fdiv div_factor=10 high_cycles=2 i_count=1 rise_delay=60p fall_delay=60p
adac [divided] [out] standin_divider_dac
.model standin_divider_dac dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
.ends
