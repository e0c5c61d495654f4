TDC bench: code edges, memory, sign flip, dither and the count table in continuous 100 MHz cycles
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* full = 0 keeps only what the loop model takes (step, dither, table and the
* sign flip read from it) and skips the searches behind this bench's own rows.
.param full = 1
.param clock_at = {2n - 400p}
.csparam half = {vdd/2}
.csparam supply = {vdd}
.csparam full = {full}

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
* The source leads ref by about the flop's clock-to-out delay.
* Each DCO edge is a 1 V/ns ramp, squared by two kit buffers, and vshift moves
* the point where the buffer switches by 1 ns a volt. The control section sets
* each cycle's offset with vshift, because a pulse source whose delay is
* altered during a run loses its breakpoints and lands its edges up to 20 ps
* off.
vdcoa dcoa 0 pulse(-0.7 1.9 {clock_at - 1.3n} 2.6n 40p 1p 10n)
vdcob dcob dcoa pulse(0 2.6 {clock_at + 1.2n} 2.6n 40p 1p 10n)
vshift dcoramp dcob 0
xbdco1 dcoinner dcoramp vdd 0 sg13g2_buf_1
xbdco2 dcosrc dcoinner vdd 0 sg13g2_buf_1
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

* dither code from controller outputs, 7 in one cycle
vdth0 dthsrc0 0 0
vdth1 dthsrc1 0 0
vdth2 dthsrc2 0 0
xbdth0 dth0 dthsrc0 vdd 0 sg13g2_buf_1
xbdth1 dth1 dthsrc1 vdd 0 sg13g2_buf_1
xbdth2 dth2 dthsrc2 vdd 0 sg13g2_buf_1

xdut vdd_tdc 0 vdd ref div dth0 dth1 dth2 sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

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

* thermometer count
bcount count 0 v = (v(q0) + v(q1) + v(q2) + v(q3) + v(q4) + v(q5) + v(q6) + v(q7) + v(q8) + v(q9) + v(q10) + v(q11) + v(q12) + v(q13) + v(q14) + v(q15)) / {vdd}

* A loose trtol misplaces chain edges by several ps, so it is tightened.
.options method=trap trtol=1 klu

.control
save v(ref) v(div) v(count) v(sign) i(vtdc) v(xdut.refb) v(xdut.clk)
+ v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3) v(xdut.a4) v(xdut.b4) v(xdut.a5) v(xdut.b5)
+ v(xdut.a6) v(xdut.b6) v(xdut.a7) v(xdut.b7) v(xdut.a8) v(xdut.b8) v(xdut.a9) v(xdut.b9)
+ v(xdut.a10) v(xdut.b10) v(xdut.a11) v(xdut.b11) v(xdut.a12) v(xdut.b12) v(xdut.a13) v(xdut.b13)
+ v(xdut.a14) v(xdut.b14) v(xdut.a15) v(xdut.b15) v(xdut.a16) v(xdut.b16) v(xdut.a17) v(xdut.b17)

* One transient runs every cycle after the one before at 100 MHz. It stops
* 0.5 ns before each cycle, sets that cycle's source offset, and goes on.
* Offsets are read back at the pins, because the skew of the divider copy
* depends on the corner and, by up to 20 ps, on the cycles before. Each
* search therefore aims at the middle of its interval of pin offsets with the
* skew that its own last test met after a cycle on the same side, and narrows
* the interval with the pin offset that the test reads back.

* schedule
* Cycle 0 starts from the operating point at source offset 0 and gives the
* step. It lands up to 60 ps away from where the following cycles do, so it
* stays out of the table, and cycle 1 runs at -200 ps to learn the skew of
* continuous cycles. With full = 1, three rounds of four cycles then search
* the first edges after k = 0: a flip test, a plus edge test, a flip test and
* a minus edge test. The flip tests read k = 0 and serve as the history of the
* edge tests. Two rounds of four cycles then search the edges again, each
* test after a history cycle at +-150 or +-350 ps (k >= 3), within 0.15 steps
* of the first result, since an edge outside that range fails memory anyway.
* With full = 0 six flip tests follow cycle 1, so that the table brackets the
* flip within a few ps, the cycles at +-1 step are single tests, and the
* history cycles make the table ramp. Its outer cycles aim 25 ps beyond the
* 350 ps the table must cover, because the divider copy lands up to about
* 20 ps short of its aim, and the last one is repeated for the dither, which
* stays out of the table. The last history
* cycle runs with dither code 7.
let rounds_zero = 3*full
let rounds_count = 2*full
let ramp = vector(7)
let ramp[0] = -250p
let ramp[1] = 250p
let ramp[2] = -150p
let ramp[3] = 150p
let ramp[4] = -375p
let ramp[5] = 375p
let ramp[6] = 375p
let count_start = 2 + 4*rounds_zero
let ramp_start = count_start + 4*rounds_count
let ramp_cycles = 7*(1 - full)
if full = 0
  let ramp_start = 10
end
let ncycles = ramp_start + ramp_cycles
let dither_cycle = ncycles - 1 - full
let off = vector(ncycles)*0
let kk = vector(ncycles)*0
let sg = vector(ncycles)*0
let kind = vector(ncycles)*0
let target = vector(ncycles)*0

* search intervals of pin offset times the side: flip, plus and minus edge
* after k = 0, plus and minus edge after k >= 3; lo is the k = 0 or sign-low end
let side = vector(5)*0 + 1
let side[2] = -1
let side[4] = -1
let lo = vector(5)*0
let hi = vector(5)*0
let skew = vector(10)*0
let skew_known = vector(10)*0
let seen = vector(5)*0
let confirmed = vector(10)*0
let source = vector(ncycles)*0

let tstop = ncycles*10n
stop when time > 9.5n
tran 10p $&tstop 0 200p
let c = 0
while c < ncycles
  let rise = c + 1
  meas tran at_ref when v(ref)=$&half rise=$&rise
  meas tran at_div when v(div)=$&half rise=$&rise
  let read = c*10n + 7n
  meas tran k_now find v(count) at=$&read
  meas tran sign_now find v(sign) at=$&read
  let off[c] = at_div - at_ref
  let kk[c] = floor(k_now + 0.5)
  let sg[c] = floor(sign_now/supply + 0.5)
  let last_skew = source[c] - off[c]
  let target_ps = target[c]*1e12
  let offset_ps = off[c]*1e12
  let kind_now = kind[c]
  let k_read = kk[c]
  let sign_read = sg[c]
  echo "cycle $&c: kind $&kind_now, aim $&target_ps ps, offset $&offset_ps ps, k $&k_read, sign $&sign_read"

  * step
  if c = 0
    meas tran span trig v(xdut.a2) val=$&half rise=1 targ v(xdut.b17) val=$&half rise=1
    let step = span/15
    let lo[0] = -0.35*step
    let hi[0] = 0.35*step
    let lo[1] = 0.7*step
    let hi[1] = 1.3*step
    let lo[2] = 0.7*step
    let hi[2] = 1.3*step
  end

  * A test narrows its interval when its pin offset lies inside it.
  let search = kind[c] - 1
  if search >= 0
    let high = kk[c] gt 0.5
    if search = 0
      let high = sg[c] gt 0.5
    end
    let seen[search] = seen[search] + 1 + high
    let entry = 2*search + (off[c - 1] gt 0)
    let skew[entry] = last_skew
    let skew_known[entry] = 1
    let u = side[search]*off[c]
    if high
      if u < hi[search]
        let hi[search] = max(u, lo[search])
        let confirmed[2*search + 1] = 1
      end
    else
      if u > lo[search]
        let lo[search] = min(u, hi[search])
        let confirmed[2*search] = 1
      end
    end
  end

  * the count searches start around the first result, with its skew
  if c = count_start - 1
    let lo[3] = (lo[1] + hi[1])/2 - 0.15*step
    let hi[3] = (lo[1] + hi[1])/2 + 0.15*step
    let lo[4] = (lo[2] + hi[2])/2 - 0.15*step
    let hi[4] = (lo[2] + hi[2])/2 + 0.15*step
    let skew[6] = skew[2]
    let skew[7] = skew[3]
    let skew[8] = skew[4]
    let skew[9] = skew[5]
    let skew_known[6] = skew_known[2]
    let skew_known[7] = skew_known[3]
    let skew_known[8] = skew_known[4]
    let skew_known[9] = skew_known[5]
  end

  * next cycle
  let next = c + 1
  if next < ncycles
    let slot = next - 2 - 4*floor((next - 2)/4)
    if next = 1
      let kind[next] = -2
      let target[next] = -200p
    end
    if next*full >= 2
      if next < count_start
        let kind[next] = 1 + (slot eq 1) + 2*(slot eq 3)
      end
      if next >= count_start
        if next < ramp_start
          let round = floor((next - count_start)/4)
          let kind[next] = 4 + (slot eq 3) - 5*(slot eq 0) - 5*(slot eq 2)
          let pair = 2*(round + 1 - 3*floor((round + 1)/3))
          if slot = 0
            let target[next] = ramp[pair + 1]
          end
          if slot = 2
            let target[next] = ramp[pair]
          end
        end
      end
    end
    if full = 0
      if next >= 2
        if next < 8
          let kind[next] = 1
        end
      end
      if next = 8
        let kind[next] = -2
        let target[next] = step
      end
      if next = 9
        let kind[next] = -2
        let target[next] = -step
      end
    end
    if next >= ramp_start
      let kind[next] = -2
      let target[next] = ramp[next - ramp_start]
    end
    if next = dither_cycle
      alter vdth0 dc = $&supply
      alter vdth1 dc = $&supply
      alter vdth2 dc = $&supply
    end
    if next = dither_cycle + 1
      alter vdth0 dc = 0
      alter vdth1 dc = 0
      alter vdth2 dc = 0
    end
    let aim_skew = last_skew
    let search = kind[next] - 1
    if search >= 0
      let target[next] = side[search]*(lo[search] + hi[search])/2
      let entry = 2*search + (off[c] gt 0)
      if skew_known[entry]
        let aim_skew = skew[entry]
      end
    end
    let source[next] = target[next] + aim_skew
    let shift = -source[next]*1e9
    alter vshift dc = $&shift
    delete all
    if next < ncycles - 1
      let pause = next*10n + 9.5n
      stop when time > $&pause
    end
    resume
  end
  let c = c + 1
end

* dither
* The span printed is 8/7 of the extra reference delay at code 7 against the
* cycle before, in steps.
let rise = dither_cycle
meas tran ref_delay0 trig v(ref) val=$&half rise=$&rise targ v(xdut.refb) val=$&half rise=$&rise
let rise = dither_cycle + 1
meas tran ref_delay7 trig v(ref) val=$&half rise=$&rise targ v(xdut.refb) val=$&half rise=$&rise
let to = ncycles*10n - 0.5n
meas tran idd avg i(vtdc) from=10n to=$&to

* tap timing
* In every cycle but the dither cycle, each flop's tap crosses its pair at
* some time after the flop clock. A flop reads 1 when that time is below a
* threshold tau that is the same for every flop, so every cycle's count
* bounds tau from both sides.
let ntable = ncycles
let in_table = vector(ncycles)*0 + 1
let in_table[dither_cycle] = 0
let in_table[0] = 0
let delay = vector(16*ntable)*0
let dq0 = v(xdut.a2) - v(xdut.b2)
let dq1 = v(xdut.b3) - v(xdut.a3)
let dq2 = v(xdut.a4) - v(xdut.b4)
let dq3 = v(xdut.b5) - v(xdut.a5)
let dq4 = v(xdut.a6) - v(xdut.b6)
let dq5 = v(xdut.b7) - v(xdut.a7)
let dq6 = v(xdut.a8) - v(xdut.b8)
let dq7 = v(xdut.b9) - v(xdut.a9)
let dq8 = v(xdut.a10) - v(xdut.b10)
let dq9 = v(xdut.b11) - v(xdut.a11)
let dq10 = v(xdut.a12) - v(xdut.b12)
let dq11 = v(xdut.b13) - v(xdut.a13)
let dq12 = v(xdut.a14) - v(xdut.b14)
let dq13 = v(xdut.b15) - v(xdut.a15)
let dq14 = v(xdut.a16) - v(xdut.b16)
let dq15 = v(xdut.b17) - v(xdut.a17)
let tau_low = -1
let tau_high = 1
let c = 0
while c < ntable
  let start = c*10n + 1n
  if in_table[c]
    meas tran at_clock when v(xdut.clk)=$&half rise=1 td=$&start
    foreach flop 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran at_tap when dq$flop=0 rise=1 td=$&start
      let delay[16*c + $flop] = at_tap - at_clock
    end
    if kk[c] >= 1
      let tau_low = max(tau_low, delay[16*c + kk[c] - 1])
    end
    if kk[c] <= 15
      let tau_high = min(tau_high, delay[16*c + kk[c]])
    end
  end
  let c = c + 1
end
let tau = (tau_low + tau_high)/2

* code edges from tap timing
* Away from zero the clock follows the late input one for one, so an edge
* lies at the cycle's offset plus the distance of its tap from tau, taken
* from the cycle whose tap is nearest to tau on that side.
let edge_at = vector(32)*0
foreach side 1 -1
  foreach flop 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let best = 1
    let c = 0
    while c < ntable
      if ($side)*off[c]*in_table[c] > 0
        let distance = delay[16*c + $flop] - tau
        if abs(distance) < abs(best)
          let best = distance
          let edge_at[8*(1 - ($side)) + $flop] = off[c] + ($side)*distance
        end
      end
      let c = c + 1
    end
  end
end

* mismatches: table cycles whose count differs from the edges
let mismatches = 0
let c = 0
while c < ntable
  let count = 0
  let flop = 0
  while flop < 16
    if off[c] > 0
      let count = count + (off[c] gt edge_at[flop])
    else
      let count = count + (off[c] lt edge_at[16 + flop])
    end
    let flop = flop + 1
  end
  let mismatches = mismatches + (count ne kk[c])*in_table[c]
  let c = c + 1
end

* count table
* The measured cycles, and two rows 0.5 ps either side of every edge placed
* from tap timing, sorted by offset.
let rows = ntable - 2 + 64
let row_offset = vector(rows)*0
let row_count = vector(rows)*0
let row_sign = vector(rows)*0
let row = 0
let c = 0
while c < ntable
  if in_table[c]
    let row_offset[row] = off[c]
    let row_count[row] = kk[c]
    let row_sign[row] = sg[c]
    let row = row + 1
  end
  let c = c + 1
end
let flop = 0
while flop < 16
  let row = ntable - 2 + 4*flop
  let row_offset[row] = edge_at[flop] - 0.5p
  let row_count[row] = flop
  let row_sign[row] = 1
  let row_offset[row + 1] = edge_at[flop] + 0.5p
  let row_count[row + 1] = flop + 1
  let row_sign[row + 1] = 1
  let row_offset[row + 2] = edge_at[16 + flop] + 0.5p
  let row_count[row + 2] = flop
  let row_sign[row + 2] = 0
  let row_offset[row + 3] = edge_at[16 + flop] - 0.5p
  let row_count[row + 3] = flop + 1
  let row_sign[row + 3] = 0
  let flop = flop + 1
end
let order = vector(rows)
let i = 0
while i < rows
  let j = i + 1
  while j < rows
    if row_offset[order[j]] < row_offset[order[i]]
      let swap = order[i]
      let order[i] = order[j]
      let order[j] = swap
    end
    let j = j + 1
  end
  let i = i + 1
end
echo "# offset_ps count sign: continuous 100 MHz cycles of the tdc bench deck, offset = div minus ref at the TDC pins; rows 0.5 ps either side of each edge are placed from the same cycles' tap timing" > tdc_table.txt
let i = 0
while i < rows
  let row = order[i]
  if abs(row_offset[row]) < 400p
    let o = row_offset[row]*1e12
    let kc = row_count[row]
    let sc = row_sign[row]
    echo "$&o $&kc $&sc" >> tdc_table.txt
  end
  let i = i + 1
end

* sign flip between the measured cycles: last low and first high
let flip_found = 0
let low_max = -1
let high_min = 1
let c = 0
while c < ntable
  if in_table[c]
    if sg[c] > 0.5
      let high_min = min(high_min, off[c])
    else
      let low_max = max(low_max, off[c])
    end
  end
  let c = c + 1
end
if low_max < high_min
  if low_max > -1
    if high_min < 1
      let flip_found = 1
    end
  end
end

* figures
let step_ps = step*1e12
let power_mw = -idd*supply*1e3
let dither_step_ps = (ref_delay7 - ref_delay0)/7*1e12
let dither_span_steps = 8*dither_step_ps/step_ps
let tau_ps = tau*1e12
let tau_spread_ps = (tau_high - tau_low)*1e12
let table_edge_plus_ps = edge_at[0]*1e12
let table_edge_minus_ps = edge_at[16]*1e12
echo "step_ps = $&step_ps"
echo "dither_step_ps = $&dither_step_ps"
echo "dither_span_steps = $&dither_span_steps"
echo "power_mw = $&power_mw"
let table_cycles = ntable - 2
echo "table_cycles = $&table_cycles"
echo "table_tau_ps = $&tau_ps"
echo "table_tau_spread_ps = $&tau_spread_ps"
echo "table_mismatches = $&mismatches"
echo "table_edge_plus_ps = $&table_edge_plus_ps"
echo "table_edge_minus_ps = $&table_edge_minus_ps"
if flip_found
  let table_flip_ps = (low_max + high_min)/2*1e12
  let table_flip_width_ps = (high_min - low_max)*1e12
  echo "table_flip_ps = $&table_flip_ps"
  echo "table_flip_width_ps = $&table_flip_width_ps"
else
  echo "Error: the measured cycles hold no single sign flip"
end
if full
  let edge_plus_ps = (lo[1] + hi[1])/2*1e12
  let edge_minus_ps = -(lo[2] + hi[2])/2*1e12
  let edge_plus_steps = edge_plus_ps/step_ps
  let edge_minus_steps = edge_minus_ps/step_ps
  let history_zero_k_max = 0
  let history_count_k_min = 16
  let c = 1
  while c < ramp_start
    if kind[c] = 1
      let history_zero_k_max = max(history_zero_k_max, kk[c])
    end
    if kind[c] = -1
      let history_count_k_min = min(history_count_k_min, kk[c])
    end
    let c = c + 1
  end
  echo "edge_plus_ps = $&edge_plus_ps"
  echo "edge_minus_ps = $&edge_minus_ps"
  echo "edge_plus_steps = $&edge_plus_steps"
  echo "edge_minus_steps = $&edge_minus_steps"
  let edge_search_width_ps = max(hi[1] - lo[1], hi[2] - lo[2])*1e12
  echo "edge_search_width_ps = $&edge_search_width_ps"
  echo "history_zero_k_max = $&history_zero_k_max"
  echo "history_count_k_min = $&history_count_k_min"

  * The edges after k >= 3 are printed only when every history cycle held it.
  if history_count_k_min >= 3
    let edge_plus_after_count_ps = (lo[3] + hi[3])/2*1e12
    let edge_minus_after_count_ps = -(lo[4] + hi[4])/2*1e12
    let edge_plus_after_count_steps = edge_plus_after_count_ps/step_ps
    let edge_minus_after_count_steps = edge_minus_after_count_ps/step_ps
    echo "edge_plus_after_count_ps = $&edge_plus_after_count_ps"
    echo "edge_minus_after_count_ps = $&edge_minus_after_count_ps"
    echo "edge_plus_after_count_steps = $&edge_plus_after_count_steps"
    echo "edge_minus_after_count_steps = $&edge_minus_after_count_steps"
    let count_search_width_ps = max(hi[3] - lo[3], hi[4] - lo[4])*1e12
    echo "count_search_width_ps = $&count_search_width_ps"

    * Memory is printed only when both ends of both searches were read, since
    * an edge outside 0.15 steps would otherwise read as the end itself.
    let bracketed = confirmed[6]*confirmed[7]*confirmed[8]*confirmed[9]
    echo "count_search_bracketed = $&bracketed"
    if bracketed
      let memory_ps = max(abs(edge_plus_ps - edge_plus_after_count_ps), abs(edge_minus_ps - edge_minus_after_count_ps))
      let memory_steps = memory_ps/step_ps
      echo "memory_ps = $&memory_ps"
      echo "memory_steps = $&memory_steps"
    end
  end

  * A flip needs flip tests on both sides of it.
  let flip_tests = 2*rounds_zero
  if seen[0] > flip_tests
    if seen[0] < 2*flip_tests
      let sign_flip_ps = (lo[0] + hi[0])/2*1e12
      let flip_search_width_ps = (hi[0] - lo[0])*1e12
      let flip_offset_ps = sign_flip_ps - (edge_plus_ps + edge_minus_ps)/2
      let flip_offset_steps = flip_offset_ps/step_ps
      echo "sign_flip_ps = $&sign_flip_ps"
      echo "flip_search_width_ps = $&flip_search_width_ps"
      echo "flip_offset_ps = $&flip_offset_ps"
      echo "flip_offset_steps = $&flip_offset_steps"
    else
      echo "Error: the sign stays high within 0.35 steps of zero offset"
    end
  else
    echo "Error: the sign stays low within 0.35 steps of zero offset"
  end
else
  if flip_found
    echo "sign_flip_ps = $&table_flip_ps"
  end
end
.endc
.end
