divider: ratio 5 to 10 at the top test frequency, run release, power at 1 GHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Test clock 1.25 times the DCO top frequency at the corner, keyed on the supply
* (1.14 V slow, 1.2 V typical, 1.26 V fast).
.param fclk = {vdd < 1.17 ? 1.5e9 : (vdd > 1.23 ? 2.2e9 : 1.8e9)}
.param tclk = {1/fclk}
.param tedge = 50p

* Test clock edges leave the source at (k + 0.25) tclk. Edge e after the run
* release is at (8.25 + e) tclk, and every step below sits half a cycle from an edge.
.param trun = {8.75*tclk}
.param t6 = {20.75*tclk}
.param t7 = {25.75*tclk}
.param t8 = {31.75*tclk}
.param t9 = {38.75*tclk}
.param t10 = {46.75*tclk}
.param tfast = {68*tclk}
.param tslow = {(floor(tfast/1n) + 2)*1n}
.param tstop = {tslow + 14n}

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* test clock, then 1 GHz for the power figure, joined while both are low
vfast fastsrc 0 PULSE(0 {vdd} {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk} 70)
vslow slowsrc 0 PULSE(0 {vdd} {tslow-1.75n} 100p 100p 0.4n 1n)
rfast fastsrc fastclk 50
rslow slowsrc slowclk 50
vsfast sfast 0 PWL(0 {vdd} {tfast} {vdd} {tfast+tedge} 0)
vsslow sslow 0 PWL(0 0 {tslow} 0 {tslow+tedge} {vdd})
xgfast fastn fastclk sfast vdd 0 sg13g2_nand2_1
xgslow slown slowclk sslow vdd 0 sg13g2_nand2_1
xgjoin clkj fastn slown vdd 0 sg13g2_nand2_1
xbclk clk clkj vdd 0 sg13g2_buf_1

* run once, then ratio 5 5 6 7 8 9 10, each set half a cycle after a load
vrun runsrc 0 PWL(0 0 {trun} 0 {trun+tedge} {vdd})
vr0 r0src 0 PWL(0 {vdd} {t6} {vdd} {t6+tedge} 0 {t7} 0 {t7+tedge} {vdd} {t8} {vdd} {t8+tedge} 0 {t9} 0 {t9+tedge} {vdd} {t10} {vdd} {t10+tedge} 0)
vr1 r1src 0 PWL(0 0 {t6} 0 {t6+tedge} {vdd} {t8} {vdd} {t8+tedge} 0 {t10} 0 {t10+tedge} {vdd})
vr2 r2src 0 PWL(0 {vdd} {t8} {vdd} {t8+tedge} 0)
vr3 r3src 0 PWL(0 0 {t8} 0 {t8+tedge} {vdd})
xbrun run runsrc vdd 0 sg13g2_buf_1
xbr0 r0 r0src vdd 0 sg13g2_buf_1
xbr1 r1 r1src vdd 0 sg13g2_buf_1
xbr2 r2 r2src vdd 0 sg13g2_buf_1
xbr3 r3 r3src vdd 0 sg13g2_buf_1

xdut vdut 0 clk run r0 r1 r2 r3 out divider

* next stage, the TDC div input buffer and its wire
xload loadout out vdd 0 sg13g2_buf_1
cwire out 0 10f

* start from zero, since dynamic nodes leave the operating point search to gmin stepping
.option method=trap
.tran {tclk/50} {tstop} 0 {tclk/50} uic

* division, one output period at each ratio after the first
.meas tran span5 TRIG v(out) VAL={vdd/2} RISE=2 TARG v(out) VAL={vdd/2} RISE=3
.meas tran span6 TRIG v(out) VAL={vdd/2} RISE=3 TARG v(out) VAL={vdd/2} RISE=4
.meas tran span7 TRIG v(out) VAL={vdd/2} RISE=4 TARG v(out) VAL={vdd/2} RISE=5
.meas tran span8 TRIG v(out) VAL={vdd/2} RISE=5 TARG v(out) VAL={vdd/2} RISE=6
.meas tran span9 TRIG v(out) VAL={vdd/2} RISE=6 TARG v(out) VAL={vdd/2} RISE=7
.meas tran span10 TRIG v(out) VAL={vdd/2} RISE=7 TARG v(out) VAL={vdd/2} RISE=8
.meas tran ratio5 param='span5/tclk'
.meas tran ratio6 param='span6/tclk'
.meas tran ratio7 param='span7/tclk'
.meas tran ratio8 param='span8/tclk'
.meas tran ratio9 param='span9/tclk'
.meas tran ratio10 param='span10/tclk'

* high time of each of those pulses
.meas tran high1 TRIG v(out) VAL={vdd/2} RISE=1 TARG v(out) VAL={vdd/2} FALL=1
.meas tran high2 TRIG v(out) VAL={vdd/2} RISE=2 TARG v(out) VAL={vdd/2} FALL=2
.meas tran high3 TRIG v(out) VAL={vdd/2} RISE=3 TARG v(out) VAL={vdd/2} FALL=3
.meas tran high4 TRIG v(out) VAL={vdd/2} RISE=4 TARG v(out) VAL={vdd/2} FALL=4
.meas tran high5 TRIG v(out) VAL={vdd/2} RISE=5 TARG v(out) VAL={vdd/2} FALL=5
.meas tran high6 TRIG v(out) VAL={vdd/2} RISE=6 TARG v(out) VAL={vdd/2} FALL=6
.meas tran high7 TRIG v(out) VAL={vdd/2} RISE=7 TARG v(out) VAL={vdd/2} FALL=7
.meas tran high8 TRIG v(out) VAL={vdd/2} RISE=8 TARG v(out) VAL={vdd/2} FALL=8
.meas tran high_cycles param='min(min(min(high1, high2), min(high3, high4)), min(min(high5, high6), min(high7, high8)))/tclk'

* run to the first rise of out, and the input edge that launches it to out
.meas tran t_run WHEN v(run)={vdd/2} RISE=1
.meas tran t_first WHEN v(out)={vdd/2} RISE=1
.meas tran latency_cycles param='(t_first-t_run)/tclk'
.meas tran t_launch WHEN v(clk)={vdd/2} RISE=1 TD={14*tclk}
.meas tran delay_ps param='(t_first-t_launch)*1e12'

* supply power at 1 GHz and N = 10 over one output period
.meas tran supply AVG i(vdut) FROM={tslow+3n} TO={tslow+13n}
.meas tran power_mw param='-supply*vdd*1e3'
.meas tran f_test_mhz param='fclk*1e-6'

.end
