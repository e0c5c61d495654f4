whelk closed loop at 1.0 GHz, controller in d_cosim

* loop_setup.inc, written beside the run by benches/loop.sh, holds the corner
* header, the cells, the kit standard cells, the analog top as instance xana
* (whelk_analog, or settle_analog with the behavioural DCO and divider), the
* reference source and the run parameters (full, prerun, rst_release,
* bias_release, tstop, tmax).
.include loop_setup.inc

* supplies
vanalog vdda 0 {vdd}
vdigital vddd 0 {vdd}

* reference
* vref in loop_setup.inc drives ref_source with 100 ps edges.
rref_source ref_source ref_in 50
xbuf_ref ref ref_in vddd 0 sg13g2_buf_1

* controller reset, released by the deck
vrst rst_source 0 PWL(0 0 {rst_release} 0 {rst_release + 100p} {vdd})

* The bias is enabled from the always-on supply before the controller starts the
* DCO. The loop bench enables it at time zero, so the operating point already
* holds the settled bias.
vbias_en bias_source 0 PWL(0 {bias_release > 0 ? 0 : vdd} {bias_release + 1p} {bias_release > 0 ? 0 : vdd}
+ {bias_release + 101p} {vdd})
xbuf_bias_en bias_en bias_source vddd 0 sg13g2_buf_1

* Clock tree load. The 200 fF stands for the tile's clock wiring and sink gates
* outside the IP, so it is a plain wire model rather than a kit MIM capacitor.
cclock_tree clk_out 0 200f

* analog to controller
abridge_in [rst_source q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign div ref]
+ [rst_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d sign_d div_d ref_d]
+ loop_adc
.model loop_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller
* d_cosim ports list the vectors most significant bit first.
actrl [rst_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d sign_d div_d ref_d]
+ [tdc_en_d byp_d gate_d dth2_d dth1_d dth0_d lock_d en_d run_d r3_d r2_d r1_d r0_d c4_d c3_d c2_d c1_d c0_d
+ f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d]
+ loop_top_model
.model loop_top_model d_cosim simulation="ivlng" sim_args=["loop_top.vvp"] delay=10p

* controller to analog
* dac_bridge has no delay parameter, so its 10 ps transition is its delay.
abridge_out [tdc_en_d byp_d gate_d dth2_d dth1_d dth0_d lock_d en_d run_d r3_d r2_d r1_d r0_d c4_d c3_d c2_d c1_d
+ c0_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d]
+ [tdc_en_x byp_x gate_x dth2_x dth1_x dth0_x lock en_x run_x r3_x r2_x r1_x r0_x c4_x c3_x c2_x c1_x c0_x
+ f7_x f6_x f5_x f4_x f3_x f2_x f1_x f0_x]
+ loop_dac
.model loop_dac dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

* pin drivers (loop_setup.inc drives en and byp)
xbuf_run run run_x vddd 0 sg13g2_buf_1
xbuf_r0 r0 r0_x vddd 0 sg13g2_buf_1
xbuf_r1 r1 r1_x vddd 0 sg13g2_buf_1
xbuf_r2 r2 r2_x vddd 0 sg13g2_buf_1
xbuf_r3 r3 r3_x vddd 0 sg13g2_buf_1
xbuf_c0 c0 c0_x vddd 0 sg13g2_buf_1
xbuf_c1 c1 c1_x vddd 0 sg13g2_buf_1
xbuf_c2 c2 c2_x vddd 0 sg13g2_buf_1
xbuf_c3 c3 c3_x vddd 0 sg13g2_buf_1
xbuf_c4 c4 c4_x vddd 0 sg13g2_buf_1
xbuf_f0 f0 f0_x vddd 0 sg13g2_buf_1
xbuf_f1 f1 f1_x vddd 0 sg13g2_buf_1
xbuf_f2 f2 f2_x vddd 0 sg13g2_buf_1
xbuf_f3 f3 f3_x vddd 0 sg13g2_buf_1
xbuf_f4 f4 f4_x vddd 0 sg13g2_buf_1
xbuf_f5 f5 f5_x vddd 0 sg13g2_buf_1
xbuf_f6 f6 f6_x vddd 0 sg13g2_buf_1
xbuf_f7 f7 f7_x vddd 0 sg13g2_buf_1
xbuf_dth0 dth0 dth0_x vddd 0 sg13g2_buf_1
xbuf_dth1 dth1 dth1_x vddd 0 sg13g2_buf_1
xbuf_dth2 dth2 dth2_x vddd 0 sg13g2_buf_1
xbuf_gate gate gate_x vddd 0 sg13g2_buf_1

* KLU loads this many PSP devices about 1.5 times faster than the default solver.
* At ff and -40 C the whole analog top with the sense-amplifier TDC found no
* operating point (gmin and source stepping failed in the bias), and a 1 Tohm
* shunt on every node brings it in. It draws 1 pA at 1 V, a millionth of what
* the DCO's 1 Mohm filter resistors pass.
.options method=trap klu rshunt=1e12
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam prerun={prerun}
.csparam full={full}
.csparam half={vdd/2}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* With any XSPICE device ngspice cuts trtol from 7 to 1. We restore 7 because
* trtol 1 forced steps near 11 ps on average. The 20 ps step limit of the
* transistor runs holds the ring edges, and the TDC edges of the settling run
* still take steps near 17 ps.
set xtrtol=7

* The pre-run ends at the first divided edge after the release.
if $&prerun > 0
  stop when v(run) > $&half when v(div) > $&half
end

tran 10p $&tstop 0 $&tmax
if $&full > 0
  wrdata loop_wave.txt v(ref) v(div) v(sign) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(lock) v(run) v(clk_out)
+ v(xana.dco_out) i(vanalog)
else
  wrdata loop_wave.txt v(ref) v(div) v(sign) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(lock) v(run)
end
.endc

.end
