TDC bench: count and sign against ref to div offset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vtdc vdd_tdc 0 {vdd}
vbench vdd 0 {vdd}

* reference, 100 MHz
vrefsrc refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref refsrc refr 50
xbref ref refr vdd 0 sg13g2_buf_1

* divided clock
* Each cycle moves div against ref by the next offset: a settling cycle at
* zero, then -700, -300, -100, -40, -10, -3, 3, 10, 40, 100, 300, 700 ps. The sweep is
* coarse out to saturation and fine around zero. Div is high for 2 ns.
vdivsrc divsrc 0 pwl(
+ 0p 0 1000p 0 1100p {vdd} 3100p {vdd} 3200p 0 10300p 0 10400p {vdd} 12400p {vdd} 12500p 0 20700p 0
+ 20800p {vdd} 22800p {vdd} 22900p 0 30900p 0 31000p {vdd} 33000p {vdd} 33100p 0 40960p 0 41060p {vdd}
+ 43060p {vdd} 43160p 0 50990p 0 51090p {vdd} 53090p {vdd} 53190p 0 60997p 0 61097p {vdd} 63097p {vdd}
+ 63197p 0 71003p 0 71103p {vdd} 73103p {vdd} 73203p 0 81010p 0 81110p {vdd} 83110p {vdd} 83210p 0
+ 91040p 0 91140p {vdd} 93140p {vdd} 93240p 0 101100p 0 101200p {vdd} 103200p {vdd} 103300p 0
+ 111300p 0 111400p {vdd} 113400p {vdd} 113500p 0 121700p 0 121800p {vdd} 123800p {vdd} 123900p 0)
rdiv divsrc divr 50
xbdiv div divr vdd 0 sg13g2_buf_1

* offset of the current cycle, 1 mV a ps
vofs offset 0 pwl(
+ 0p 0 9990p 0 10000p -0.7 19990p -0.7 20000p -0.3 29990p -0.3 30000p -0.1 39990p -0.1 40000p -0.04
+ 49990p -0.04 50000p -0.01 59990p -0.01 60000p -0.003 69990p -0.003 70000p 0.003 79990p 0.003
+ 80000p 0.01 89990p 0.01 90000p 0.04 99990p 0.04 100000p 0.1 109990p 0.1 110000p 0.3 119990p 0.3
+ 120000p 0.7)

xdut vdd_tdc 0 ref div sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

* controller bridge loads
xl0 lq0 q0 vdd 0 sg13g2_buf_1
cl0 q0 0 5f
xl1 lq1 q1 vdd 0 sg13g2_buf_1
cl1 q1 0 5f
xl2 lq2 q2 vdd 0 sg13g2_buf_1
cl2 q2 0 5f
xl3 lq3 q3 vdd 0 sg13g2_buf_1
cl3 q3 0 5f
xl4 lq4 q4 vdd 0 sg13g2_buf_1
cl4 q4 0 5f
xl5 lq5 q5 vdd 0 sg13g2_buf_1
cl5 q5 0 5f
xl6 lq6 q6 vdd 0 sg13g2_buf_1
cl6 q6 0 5f
xl7 lq7 q7 vdd 0 sg13g2_buf_1
cl7 q7 0 5f
xl8 lq8 q8 vdd 0 sg13g2_buf_1
cl8 q8 0 5f
xl9 lq9 q9 vdd 0 sg13g2_buf_1
cl9 q9 0 5f
xl10 lq10 q10 vdd 0 sg13g2_buf_1
cl10 q10 0 5f
xl11 lq11 q11 vdd 0 sg13g2_buf_1
cl11 q11 0 5f
xl12 lq12 q12 vdd 0 sg13g2_buf_1
cl12 q12 0 5f
xl13 lq13 q13 vdd 0 sg13g2_buf_1
cl13 q13 0 5f
xl14 lq14 q14 vdd 0 sg13g2_buf_1
cl14 q14 0 5f
xl15 lq15 q15 vdd 0 sg13g2_buf_1
cl15 q15 0 5f
xlsign lsign sign vdd 0 sg13g2_buf_1
clsign sign 0 5f

* thermometer count, and how far the outputs sit from the rails
* The rail distance is 0 when every output is at a rail and 1 for one output
* at mid-supply.
bcount count 0 v = (v(q0) + v(q1) + v(q2) + v(q3) + v(q4) + v(q5) + v(q6) + v(q7) + v(q8) + v(q9) + v(q10) + v(q11) + v(q12) + v(q13) + v(q14) + v(q15)) / {vdd}
brail mid 0 v = 4/({vdd}*{vdd})*(
+ v(q0)*({vdd}-v(q0))
+ + v(q1)*({vdd}-v(q1))
+ + v(q2)*({vdd}-v(q2))
+ + v(q3)*({vdd}-v(q3))
+ + v(q4)*({vdd}-v(q4))
+ + v(q5)*({vdd}-v(q5))
+ + v(q6)*({vdd}-v(q6))
+ + v(q7)*({vdd}-v(q7))
+ + v(q8)*({vdd}-v(q8))
+ + v(q9)*({vdd}-v(q9))
+ + v(q10)*({vdd}-v(q10))
+ + v(q11)*({vdd}-v(q11))
+ + v(q12)*({vdd}-v(q12))
+ + v(q13)*({vdd}-v(q13))
+ + v(q14)*({vdd}-v(q14))
+ + v(q15)*({vdd}-v(q15))
+ + v(sign)*({vdd}-v(sign)))

* A loose trtol misplaces chain edges by several ps, so it is tightened.
.options method=trap trtol=1
.tran 10p 130n 0 200p

* stage delays on the rising taps, second cycle
.meas tran stage1 trig v(xdut.a0) val='vdd/2' rise=2 targ v(xdut.b1) val='vdd/2' rise=2
.meas tran stage2 trig v(xdut.b1) val='vdd/2' rise=2 targ v(xdut.a2) val='vdd/2' rise=2
.meas tran stage8 trig v(xdut.b7) val='vdd/2' rise=2 targ v(xdut.a8) val='vdd/2' rise=2
.meas tran stage15 trig v(xdut.a14) val='vdd/2' rise=2 targ v(xdut.b15) val='vdd/2' rise=2
.meas tran stage16 trig v(xdut.b15) val='vdd/2' rise=2 targ v(xdut.a16) val='vdd/2' rise=2
.meas tran span trig v(xdut.b1) val='vdd/2' rise=2 targ v(xdut.a16) val='vdd/2' rise=2
.meas tran step_ps param='span*1e12/15'
.meas tran stage1_ps param='stage1*1e12'
.meas tran stage2_ps param='stage2*1e12'
.meas tran stage8_ps param='stage8*1e12'
.meas tran stage16_ps param='stage16*1e12'

* counts, read at the falling edge of ref
.meas tran k_m700 find v(count) at=16n
.meas tran k_m300 find v(count) at=26n
.meas tran k_m100 find v(count) at=36n
.meas tran k_m40 find v(count) at=46n
.meas tran k_m10 find v(count) at=56n
.meas tran k_m3 find v(count) at=66n
.meas tran k_p3 find v(count) at=76n
.meas tran k_p10 find v(count) at=86n
.meas tran k_p40 find v(count) at=96n
.meas tran k_p100 find v(count) at=106n
.meas tran k_p300 find v(count) at=116n
.meas tran k_p700 find v(count) at=126n
.meas tran k_at_zero_minus param='k_m3'
.meas tran k_at_zero_plus param='k_p3'
.meas tran sign_at_zero_minus find v(sign) at=66n
.meas tran sign_at_zero_plus find v(sign) at=76n

* sign flip
* This is the first swept offset at which sign reads high.
.meas tran sign_flip find v(offset) when v(sign)='vdd/2' rise=1 td=60n
.meas tran sign_flip_ps param='1e3*sign_flip'

* static outputs
* Each window runs from 1 ns after the sampling edge to just before the
* next cycle, so it holds the fall of both inputs.
.meas tran hold1 max v(mid) from=12n to=19.6n
.meas tran hold2 max v(mid) from=22n to=29.6n
.meas tran hold3 max v(mid) from=32n to=39.6n
.meas tran hold4 max v(mid) from=42n to=49.6n
.meas tran hold5 max v(mid) from=52n to=59.6n
.meas tran hold6 max v(mid) from=62n to=69.6n
.meas tran hold7 max v(mid) from=72.003n to=79.6n
.meas tran hold8 max v(mid) from=82.01n to=89.6n
.meas tran hold9 max v(mid) from=92.04n to=99.6n
.meas tran hold10 max v(mid) from=102.1n to=109.6n
.meas tran hold11 max v(mid) from=112.3n to=119.6n
.meas tran hold12 max v(mid) from=122.7n to=129.6n
.meas tran hold_rail_max param='max(hold1,max(hold2,max(hold3,max(hold4,max(hold5,max(hold6,max(hold7,max(hold8,max(hold9,max(hold10,max(hold11,hold12)))))))))))'

* supply
.meas tran idd avg i(vtdc) from=10n to=130n
.meas tran power_mw param='-idd*vdd*1e3'
.end
