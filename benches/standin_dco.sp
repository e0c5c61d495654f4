* standin_dco: behavioural DCO for loop bring-up, never signed off

* Frequency is linear in the codes: 380 MHz at code 0, 33 MHz a coarse step and
* 0.28 MHz a fine step, the band plan's figures at typical. A new band applies at
* once, so byp is not read.
.subckt dco vdd vss nbias en byp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 out
.param fzero=380e6 kcoarse=33e6 kfine=0.28e6

* code decode, in GHz above 100 MHz
bctl ctl vss V = (fzero - 100e6
+ + kcoarse*(u(v(c0,vss)-0.6) + 2*u(v(c1,vss)-0.6) + 4*u(v(c2,vss)-0.6) + 8*u(v(c3,vss)-0.6) + 16*u(v(c4,vss)-0.6))
+ + kfine*(u(v(f0,vss)-0.6) + 2*u(v(f1,vss)-0.6) + 4*u(v(f2,vss)-0.6) + 8*u(v(f3,vss)-0.6)
+ + 16*u(v(f4,vss)-0.6) + 32*u(v(f5,vss)-0.6) + 64*u(v(f6,vss)-0.6) + 128*u(v(f7,vss)-0.6))) / 1e9

* oscillator gated by en
aosc ctl ring standin_dco_osc
.model standin_dco_osc d_osc cntl_array=[0 2] freq_array=[100e6 2.1e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p
aen [en] [en_d] standin_dco_adc
.model standin_dco_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
agate [ring en_d] gated standin_dco_and
.model standin_dco_and d_and rise_delay=1p fall_delay=1p
adac [gated] [out] standin_dco_dac
.model standin_dco_dac dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
.ends
