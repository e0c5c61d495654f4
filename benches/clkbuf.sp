clkbuf: duty cycle, delay and power into 200 fF at 1.0 and 0.5 GHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vfast fast 0 {vdd}
vslow slow 0 {vdd}

* DCO output stand-ins, 100 ps edges through 50 ohm and a kit buffer
vclk1 src1 0 PULSE(0 {vdd} 0.2n 100p 100p 0.4n 1n)
rclk1 src1 drv1 50
xb1 in1 drv1 vdd 0 sg13g2_buf_1
vclk2 src2 0 PULSE(0 {vdd} 0.2n 100p 100p 0.9n 2n)
rclk2 src2 drv2 50
xb2 in2 drv2 vdd 0 sg13g2_buf_1

xfast fast 0 in1 out1 clkbuf
xslow slow 0 in2 out2 clkbuf
cload1 out1 0 200f
cload2 out2 0 200f

.option method=trap
.tran 10p 12n 0 10p

* duty cycle at the output, fourth cycle at 1 GHz and third at 0.5 GHz
.meas tran high1 TRIG v(out1) VAL={vdd/2} RISE=4 TARG v(out1) VAL={vdd/2} FALL=4
.meas tran period1 TRIG v(out1) VAL={vdd/2} RISE=4 TARG v(out1) VAL={vdd/2} RISE=5
.meas tran duty_pct_1000 param='100*high1/period1'
.meas tran high2 TRIG v(out2) VAL={vdd/2} RISE=3 TARG v(out2) VAL={vdd/2} FALL=3
.meas tran period2 TRIG v(out2) VAL={vdd/2} RISE=3 TARG v(out2) VAL={vdd/2} RISE=4
.meas tran duty_pct_500 param='100*high2/period2'

* input duty for reference
.meas tran high_in TRIG v(in1) VAL={vdd/2} RISE=4 TARG v(in1) VAL={vdd/2} FALL=4
.meas tran duty_in_pct param='100*high_in/1n'

* input to output delay, rising edges
.meas tran delay TRIG v(in1) VAL={vdd/2} RISE=4 TARG v(out1) VAL={vdd/2} RISE=4
.meas tran delay_ps param='delay*1e12'

* supply power at 1 GHz over four whole cycles
.meas tran supply AVG i(vfast) FROM=7.2n TO=11.2n
.meas tran power_mw param='-supply*vdd*1e3'

.end
