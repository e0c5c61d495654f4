* standin_oscdiv: behavioural DCO and divider for the settling run, never signed off

* One controlled oscillator runs at the DCO frequency over the ratio, so it gives
* the divided clock straight from the fine code with the phase carried across
* code changes. The frequency is piecewise linear in the fine code through three
* points that the loop bench measures on the transistor DCO at the corner, and
* the edge lags by the divider delay measured there too. The settling run never
* changes the band, so there is no coarse filter and byp only loads its pin.
.subckt standin_oscdiv vdd vss en byp run f0 f1 f2 f3 f4 f5 f6 f7 div
+ fine_low=0 fine_mid=128 fine_high=255 freq_low=0.95e9 freq_mid=1e9 freq_high=1.05e9
+ ratio=10 delay=300p

* fine code as a voltage, -1 while held
bcode code vss V = (v(en,vss) > v(vdd,vss)/2 && v(run,vss) > v(vdd,vss)/2)
+ ? (u(v(f0,vss) - v(vdd,vss)/2) + 2*u(v(f1,vss) - v(vdd,vss)/2) + 4*u(v(f2,vss) - v(vdd,vss)/2)
+ + 8*u(v(f3,vss) - v(vdd,vss)/2) + 16*u(v(f4,vss) - v(vdd,vss)/2) + 32*u(v(f5,vss) - v(vdd,vss)/2)
+ + 64*u(v(f6,vss) - v(vdd,vss)/2) + 128*u(v(f7,vss) - v(vdd,vss)/2))
+ : -1

* divided clock, high for three DCO cycles as the divider's output is
* Held at 1 Hz, d_osc gives its first rising edge at the release and ignores its
* own delay, so a buffer adds the delay and the gate below drops that first edge.
aosc code divided standin_oscdiv_osc
.model standin_oscdiv_osc d_osc cntl_array=[-1 {fine_low} {fine_mid} {fine_high}]
+ freq_array=[1 {freq_low/ratio} {freq_mid/ratio} {freq_high/ratio}]
+ duty_cycle={3/ratio} init_phase=0 rise_delay=1p fall_delay=1p
adelay divided delayed standin_oscdiv_delay
.model standin_oscdiv_delay d_buffer rise_delay={delay} fall_delay={delay}

* release gate, half a divided period after run, so the first edge to pass
* comes one divided period after the release as in the divider
arun [run] [run_d] standin_oscdiv_adc
.model standin_oscdiv_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alate run_d run_late standin_oscdiv_late
.model standin_oscdiv_late d_buffer rise_delay={0.5*ratio/freq_mid} fall_delay=1p
agate [delayed run_late] gated standin_oscdiv_and
.model standin_oscdiv_and d_and rise_delay=1p fall_delay=1p

* output stage with a real edge
* The divider's own output flop stage and driver, so that the TDC sees the
* edge that it sees from the divider and in the tdc bench. A kit buffer here
* moved the TDC's sign flip seen from the loop by about -13 ps at tt.
adac [gated] [divx] standin_oscdiv_dac
.model standin_oscdiv_dac dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
xpon divon divx vdd vdd sg13_lv_pmos w=1.6u l=0.13u    $ as the output flop's true-output stage
xnon divon divx vss vss sg13_lv_nmos w=0.8u l=0.13u    $ as the output flop's true-output stage
xpo div divon vdd vdd sg13_lv_pmos w=2.4u l=0.13u      $ as the divider's driver, 10 fF wire and a buffer input
xno div divon vss vss sg13_lv_nmos w=1.4u l=0.13u      $ as the divider's driver
cw_divon divon vss 2f                                  $ local wire between the two stages
.ends
