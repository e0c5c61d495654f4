TDC bench: code edges, dither span, count and sign against the ref to div offset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The offset is set at the sources and read back at the TDC pins, where the
* two drivers differ by a skew that depends on the corner. The first run
* measures it, and the trims take it out of the later runs.
.param search_offset = 0
.param trim = 0
.param dither = 0
.csparam half = {vdd/2}

* output stage of the divider, copied from the divider schematic
.subckt bench_divider_flop d clk q qb run runn vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp2 x clk n1 vdd sg13_lv_pmos w=0.8u l=0.13u
xn1 x d vss vss sg13_lv_nmos w=0.42u l=0.13u
xp6 n6 runn vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp7 xb x n6 vdd sg13_lv_pmos w=1.0u l=0.13u
xn6 xb x vss vss sg13_lv_nmos w=0.3u l=0.13u
xn9 xb runn vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 y x n2 vss sg13_lv_nmos w=1.0u l=0.13u
xn3 n2 clk vss vss sg13_lv_nmos w=1.0u l=0.13u
xp4 qb y vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp8 qb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn4 qb y n4 vss sg13_lv_nmos w=1.0u l=0.13u
xn5 n4 xb n5 vss sg13_lv_nmos w=1.0u l=0.13u
xn7 n5 clk vss vss sg13_lv_nmos w=1.0u l=0.13u
xp5 q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn8 q qb vss vss sg13_lv_nmos w=0.42u l=0.13u
xp9 qb q vdd vdd sg13_lv_pmos w=0.22u l=0.5u
xn10 qb q vss vss sg13_lv_nmos w=0.22u l=0.5u
.ends

* supplies
vtdc vdd_tdc 0 {vdd}
vbench vdd 0 {vdd}

* reference, 100 MHz, rising at 2 ns
vrefsrc refsrc 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refsrc refr 50
xbref ref refr vdd 0 sg13g2_buf_1
cwref ref 0 10f

* divided clock
* The DCO clock reaches a copy of the divider's input buffer with two rising
* edges a cycle, 2.5 ns apart, and the output flop holds div high between them.
* The source leads ref by about the flop's clock-to-out delay. One edge while
* d is still low comes first, which brings the flop's first output edge after
* the clear closer to the following ones.
* Cycle 0 is the search cycle, and the settling cycle of the sweep. The sweep
* then runs at -3, 3, -100, 100, -700 and 700 ps, and once more at 700 ps
* with dither code 7.
.param clock_at = {2n - 180p}
.param e0 = {clock_at + search_offset}
.param e1 = {clock_at + 10n + trim - 3p}
.param e2 = {clock_at + 20n + trim + 3p}
.param e3 = {clock_at + 30n + trim - 100p}
.param e4 = {clock_at + 40n + trim + 100p}
.param e5 = {clock_at + 50n + trim - 700p}
.param e6 = {clock_at + 60n + trim + 700p}
.param e7 = {clock_at + 70n + trim + 700p}
vdcosrc dcosrc 0 pwl(0 0 0.6n 0 0.64n {vdd} 0.8n {vdd} 0.84n 0
+ {e0} 0 {e0+40p} {vdd} {e0+500p} {vdd} {e0+540p} 0 {e0+2.5n} 0 {e0+2.54n} {vdd} {e0+3n} {vdd} {e0+3.04n} 0
+ {e1} 0 {e1+40p} {vdd} {e1+500p} {vdd} {e1+540p} 0 {e1+2.5n} 0 {e1+2.54n} {vdd} {e1+3n} {vdd} {e1+3.04n} 0
+ {e2} 0 {e2+40p} {vdd} {e2+500p} {vdd} {e2+540p} 0 {e2+2.5n} 0 {e2+2.54n} {vdd} {e2+3n} {vdd} {e2+3.04n} 0
+ {e3} 0 {e3+40p} {vdd} {e3+500p} {vdd} {e3+540p} 0 {e3+2.5n} 0 {e3+2.54n} {vdd} {e3+3n} {vdd} {e3+3.04n} 0
+ {e4} 0 {e4+40p} {vdd} {e4+500p} {vdd} {e4+540p} 0 {e4+2.5n} 0 {e4+2.54n} {vdd} {e4+3n} {vdd} {e4+3.04n} 0
+ {e5} 0 {e5+40p} {vdd} {e5+500p} {vdd} {e5+540p} 0 {e5+2.5n} 0 {e5+2.54n} {vdd} {e5+3n} {vdd} {e5+3.04n} 0
+ {e6} 0 {e6+40p} {vdd} {e6+500p} {vdd} {e6+540p} 0 {e6+2.5n} 0 {e6+2.54n} {vdd} {e6+3n} {vdd} {e6+3.04n} 0
+ {e7} 0 {e7+40p} {vdd} {e7+500p} {vdd} {e7+540p} 0 {e7+2.5n} 0 {e7+2.54n} {vdd} {e7+3n} {vdd} {e7+3.04n} 0)
rdco dcosrc dco 50
xpc1 clkn dco vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xnc1 clkn dco 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpc2 dclk clkn vdd vdd sg13_lv_pmos w=4u l=0.13u
xnc2 dclk clkn 0 0 sg13_lv_nmos w=2.4u l=0.13u
cdclk dclk 0 35f
vdivd divd 0 pulse(0 {vdd} 1n 50p 50p 2.25n 10n)
vrun run 0 pwl(0 0 200p 0 250p {vdd})
vrunn runn 0 pwl(0 {vdd} 200p {vdd} 250p 0)
xdivflop divd dclk divo divon run runn vdd 0 bench_divider_flop
xpo div divon vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xno div divon 0 0 sg13_lv_nmos w=1.4u l=0.13u
cwdiv div 0 10f

* dither code from controller outputs, all ones in the last cycle
vdth0 dthsrc0 0 pwl(0 {vdd*(dither - 2*floor(dither/2))} 69n {vdd*(dither - 2*floor(dither/2))} 69.05n {vdd})
vdth1 dthsrc1 0 pwl(0 {vdd*(floor(dither/2) - 2*floor(dither/4))} 69n {vdd*(floor(dither/2) - 2*floor(dither/4))} 69.05n {vdd})
vdth2 dthsrc2 0 pwl(0 {vdd*floor(dither/4)} 69n {vdd*floor(dither/4)} 69.05n {vdd})
xbdth0 dth0 dthsrc0 vdd 0 sg13g2_buf_1
xbdth1 dth1 dthsrc1 vdd 0 sg13g2_buf_1
xbdth2 dth2 dthsrc2 vdd 0 sg13g2_buf_1

xdut vdd_tdc 0 ref div dth0 dth1 dth2 sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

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
.options method=trap trtol=1 klu

.control
save v(ref) v(div) v(count) v(mid) v(sign) i(vtdc) v(xdut.refb) v(xdut.a0) v(xdut.b1) v(xdut.a2)
+ v(xdut.b7) v(xdut.a8) v(xdut.a14) v(xdut.b15) v(xdut.a16)

* driver skew and step
* The divider's first rising edge comes a few ps later than the following
* ones, so the search, which runs first cycles only, and the sweep each get
* their own trim. The second cycle sits at -3 ps.
tran 10p 13.3n 0 200p
meas tran at_ref when v(ref)=$&half rise=1
meas tran at_div when v(div)=$&half rise=1
meas tran at_ref2 when v(ref)=$&half rise=2
meas tran at_div2 when v(div)=$&half rise=2
meas tran span trig v(xdut.b1) val=$&half rise=1 targ v(xdut.a16) val=$&half rise=1
let trim = at_ref - at_div
let sweep_trim = at_ref2 - at_div2 - 3p
let step = span/15
set trim = "$&trim"
set sweep_trim = "$&sweep_trim"
set step = "$&step"
destroy all

* first code edges
* A search cycle starts from the operating point and stops once the flops
* have sampled. Each side halves the source offset interval that stands for
* 0.7 to 1.3 steps until it is 1 ps wide, and the edge is the middle of the
* pin offsets of the two runs that bracket it. The search runs on the source
* offset because the TDC's first stages load the div pin as they decide, so
* near the edge the pin offset moves by 1 to 2 ps without the source moving.
* An edge outside the interval is reported at its end, where it fails its row.
foreach side 1 -1
  let inner = $side*0.7*$step
  let outer = $side*1.3*$step
  set inner_port = "$&inner"
  set outer_port = "$&outer"
  let inner = inner + $trim
  let outer = outer + $trim
  set inner = "$&inner"
  set outer = "$&outer"
  set width = 1
  repeat 7
    if $width > 1e-12
      let middle = ($inner + $outer)/2
      alterparam search_offset = $&middle
      reset
      tran 10p 3.6n 0 200p
      meas tran at_ref when v(ref)=$&half rise=1
      meas tran at_div when v(div)=$&half rise=1
      meas tran k find v(count) at=3.59n
      let port = at_div - at_ref
      if k > 0.5
        set outer = "$&middle"
        set outer_port = "$&port"
      else
        set inner = "$&middle"
        set inner_port = "$&port"
      end
      let width = abs($outer - $inner)
      set width = "$&width"
      destroy all
    end
  end
  let edge = ($inner_port + $outer_port)/2
  if $side > 0
    set edge_plus = "$&edge"
  else
    set edge_minus = "$&edge"
  end
end

* sweep, after one settling cycle at zero
alterparam trim = $sweep_trim
alterparam search_offset = $trim
reset
tran 10p 80n 0 200p
meas tran stage1 trig v(xdut.a0) val=$&half rise=6 targ v(xdut.b1) val=$&half rise=6
meas tran stage2 trig v(xdut.b1) val=$&half rise=6 targ v(xdut.a2) val=$&half rise=6
meas tran stage8 trig v(xdut.b7) val=$&half rise=6 targ v(xdut.a8) val=$&half rise=6
meas tran stage15 trig v(xdut.a14) val=$&half rise=6 targ v(xdut.b15) val=$&half rise=6
meas tran stage16 trig v(xdut.b15) val=$&half rise=6 targ v(xdut.a16) val=$&half rise=6
meas tran idd avg i(vtdc) from=10n to=70n

* counts, sign and rail distance of each cycle
* The count is read 5 ns after ref rises. The hold window runs from 1 ns
* after the sampling edge to the end of the cycle, so it holds the fall of
* both inputs. The sign flip is the smallest swept offset with sign high.
set sign_flip_ps = 1000
let cycle = 1
foreach name m3 p3 m100 p100 m700 p700 p700_dither7
  let rise = cycle + 1
  meas tran at_ref when v(ref)=$&half rise=$&rise
  meas tran at_div when v(div)=$&half rise=$&rise
  let read = cycle*10n + 7n
  let finish = cycle*10n + 9.9n
  let start = at_div + 1n
  if at_ref > at_div
    let start = at_ref + 1n
  end
  meas tran k_$name find v(count) at=$&read
  meas tran sign_$name find v(sign) at=$&read
  meas tran hold$&cycle max v(mid) from=$&start to=$&finish
  let offset_$name = (at_div - at_ref)*1e12
  if sign_$name > half
    let flip = (at_div - at_ref)*1e12
    if flip < $sign_flip_ps
      set sign_flip_ps = "$&flip"
    end
  end
  let cycle = cycle + 1
end
let hold_rail_max = max(max(max(hold1, hold2), max(hold3, hold4)), max(max(hold5, hold6), hold7))

* dither
* The last cycle repeats the one before with code 7. The span printed is
* 8/7 of the extra reference delay at code 7, in steps.
meas tran ref_delay0 trig v(ref) val=$&half rise=7 targ v(xdut.refb) val=$&half rise=7
meas tran ref_delay7 trig v(ref) val=$&half rise=8 targ v(xdut.refb) val=$&half rise=8

* figures
let step_ps = $step*1e12
let stage1_ps = stage1*1e12
let stage2_ps = stage2*1e12
let stage8_ps = stage8*1e12
let stage16_ps = stage16*1e12
let power_mw = -idd*2*half*1e3
let edge_plus_ps = $edge_plus*1e12
let edge_minus_ps = $edge_minus*1e12
let edge_plus_steps = $edge_plus/$step
let edge_minus_steps = $edge_minus/$step
let dither_step_ps = (ref_delay7 - ref_delay0)/7*1e12
let dither_span_steps = 8*dither_step_ps/step_ps
echo "step_ps = $&step_ps"
echo "stage1_ps = $&stage1_ps"
echo "stage2_ps = $&stage2_ps"
echo "stage8_ps = $&stage8_ps"
echo "stage16_ps = $&stage16_ps"
echo "k_at_zero_minus = $&k_m3"
echo "k_at_zero_plus = $&k_p3"
echo "sign_at_zero_minus = $&sign_m3"
echo "sign_at_zero_plus = $&sign_p3"
echo "offset_at_zero_minus_ps = $&offset_m3"
echo "offset_at_zero_plus_ps = $&offset_p3"
echo "sign_flip_ps = $sign_flip_ps"
echo "hold_rail_max = $&hold_rail_max"
echo "power_mw = $&power_mw"
echo "edge_plus_ps = $&edge_plus_ps"
echo "edge_minus_ps = $&edge_minus_ps"
echo "edge_plus_steps = $&edge_plus_steps"
echo "edge_minus_steps = $&edge_minus_steps"
echo "dither_step_ps = $&dither_step_ps"
echo "dither_span_steps = $&dither_span_steps"
.endc
.end
