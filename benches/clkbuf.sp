clkbuf: duty cycle, delay and power into 200 fF, the shortest pulse while gate switches, and a reset with the gate open
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Clock period, and gate edges given as the midpoint of the gate source ramp.
* In the sweep the phases (ps) are taken from the midpoint of a DCO source edge.
.param tclk = 1n
.param sweep = 0
.param open_phase = 0
.param close_phase = 0
.param open_at = {sweep ? 1.25n + open_phase*1p : 0.1n}
.param close_at = {sweep ? 3.25n + close_phase*1p : reset_at}

* Reset case. The ring parks high with the gate open, then en and gate fall
* together, and the ring restarts with the gate still low. Times are source
* midpoints, each chosen inside a high phase of the DCO stand-in.
.param reset_case = 0
.param park_at = {reset_case ? 6.45n : 2u}
.param reset_at = {reset_case ? 8n : 3u}
.param enable_at = {reset_case ? 11n : 4u}
.param restart_at = {reset_case ? 12.45n : 5u}

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* DCO stand-in, 100 ps edges through 50 ohm and a kit buffer, rising midpoints at 0.25 ns + k tclk
vclk clkrun 0 PULSE(0 {vdd} 0.2n 100p 100p {tclk/2-100p} {tclk})
vpark park 0 PWL(0 0 {park_at-50p} 0 {park_at+50p} {vdd} {restart_at-50p} {vdd} {restart_at+50p} 0)
bclk clksrc 0 V = max(v(clkrun), v(park))
rclk clksrc clkdrv 50
xbclk in clkdrv vdd 0 sg13g2_buf_1

* gate from the controller through its kit buffer
vgate gatesrc 0 PWL(0 0 {open_at-50p} 0 {open_at+50p} {vdd} {close_at-50p} {vdd} {close_at+50p} 0)
xbgate gate gatesrc vdd 0 sg13g2_buf_1
cwgate gate 0 10f

* DCO enable from the controller through its kit buffer
ven ensrc 0 PWL(0 {vdd} {reset_at-50p} {vdd} {reset_at+50p} 0 {enable_at-50p} 0 {enable_at+50p} {vdd})
xben en ensrc vdd 0 sg13g2_buf_1
cwen en 0 10f

xdut vdut 0 in en gate out clkbuf
cload out 0 200f

* Known answers for the reset case's rule, connected to nothing. Against an
* ideal en edge at reset_at: testclear falls 0.4 ns later and then gives one
* pulse and one runt after the restart, teststuck falls 0.8 ns later and
* gives one pulse before the restart, and testnever never falls.
vtesten testen 0 PWL(0 {vdd} {reset_at-50p} {vdd} {reset_at+50p} 0 {enable_at-50p} 0 {enable_at+50p} {vdd})
vtestclear testclear 0 PWL(0 {vdd} {reset_at+350p} {vdd} {reset_at+450p} 0
+ {restart_at+3n} 0 {restart_at+3.05n} {vdd} {restart_at+3.5n} {vdd} {restart_at+3.55n} 0
+ {restart_at+10n} 0 {restart_at+10.05n} {0.35*vdd} {restart_at+10.1n} 0)
vteststuck teststuck 0 PWL(0 {vdd} {reset_at+750p} {vdd} {reset_at+850p} 0
+ {reset_at+2n} 0 {reset_at+2.05n} {vdd} {reset_at+2.5n} {vdd} {reset_at+2.55n} 0)
vtestnever testnever 0 {vdd}

.option method=trap klu

.control
save v(in) v(out) v(vdd) i(vdut) v(en) v(testen) v(testclear) v(teststuck) v(testnever)

* open gate at 1 GHz: duty, delay and power over four cycles from 5 ns
tran 2p 10n 0 5p > /dev/null
let half = v(vdd)[0]/2
meas tran rise1 when v(out)=$&half rise=1 td=5n > /dev/null
meas tran fall1 when v(out)=$&half fall=1 td=$&rise1 > /dev/null
meas tran rise2 when v(out)=$&half rise=1 td=$&fall1 > /dev/null
meas tran in_rise when v(in)=$&half rise=1 td=5n > /dev/null
meas tran in_fall when v(in)=$&half fall=1 td=$&in_rise > /dev/null
meas tran out_rise when v(out)=$&half rise=1 td=$&in_rise > /dev/null
let stop = rise1 + 4n
meas tran supply avg i(vdut) from=$&rise1 to=$&stop > /dev/null
let duty_pct_1000 = 100*(fall1 - rise1)/(rise2 - rise1)
let duty_in_pct = 100*(in_fall - in_rise)/1n
let delay_ps = 1e12*(out_rise - in_rise)
let power_mw = -1e3*supply*2*half
echo "duty_pct_1000 = $&duty_pct_1000"
echo "duty_in_pct = $&duty_in_pct"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
destroy all

* open gate at 0.5 GHz
alterparam tclk = 2n
reset
tran 2p 12n 0 5p > /dev/null
let half = v(vdd)[0]/2
meas tran rise1 when v(out)=$&half rise=1 td=6n > /dev/null
meas tran fall1 when v(out)=$&half fall=1 td=$&rise1 > /dev/null
meas tran rise2 when v(out)=$&half rise=1 td=$&fall1 > /dev/null
let duty_pct_500 = 100*(fall1 - rise1)/(rise2 - rise1)
echo "duty_pct_500 = $&duty_pct_500"
destroy all

* Reset with the gate open at 1 GHz. The stuck time runs from the fall of en
* at the cell to the first fall of out. Pulses are counted above 0.2 vdd from
* 0.2 ns after that fall to 20 ns after the first falling edge of in at the
* restart, and an output that is high at the start of that window counts as
* one. The same rule runs on the known answers first.
alterparam tclk = 1n
alterparam reset_case = 1
reset
tran 2p 32.6n 0 20p > /dev/null
let half = v(vdd)[0]/2
let runt = 0.2*v(vdd)[0]
let en_dut = v(en)
let out_dut = v(out)
let en_clear = v(testen)
let out_clear = v(testclear)
let en_stuck = v(testen)
let out_stuck = v(teststuck)
let en_never = v(testen)
let out_never = v(testnever)
let expected_stuck = vector(3)
let expected_stuck[0] = 0.4
let expected_stuck[1] = 0.8
let expected_stuck[2] = -1
let expected_pulses = vector(3)
let expected_pulses[0] = 2
let expected_pulses[1] = 1
let expected_pulses[2] = -1
let k = 0
let rule_ok = 1
let stuck_high = -1
let pulses = -1
foreach case clear stuck never dut
  let en_case = en_$case
  let out_case = out_$case
  let t_en = -1
  let t_out = -1
  let t_restart = -1
  let out_at_en = -1

  * A measure that finds nothing stops the bench, so each one is guarded.
  if vecmin(en_case) lt half
    meas tran t_en when en_case=$&half fall=1 > /dev/null
    meas tran out_at_en find out_case at=$&t_en > /dev/null
    let low_after = (out_case lt half) * (time gt t_en)
    if vecmax(low_after) gt 0
      meas tran t_out when out_case=$&half fall=1 td=$&t_en > /dev/null
    end
    let in_low_after = (v(in) lt half) * (time gt t_en)
    if vecmax(in_low_after) gt 0
      meas tran t_restart when v(in)=$&half fall=1 td=$&t_en > /dev/null
    end
  end

  let stuck_high = -1
  let pulses = -1
  if t_out gt 0
    if t_restart gt 0
      if out_at_en gt half
        let stuck_high = (t_out - t_en)/1n
        let from = t_out + 0.2n
        let to = t_restart + 20n
        let above = (out_case gt runt) * (time gt from) * (time lt to)
        let last = length(above) - 1
        let prior = length(above) - 2
        let steps = above[1,$&last] - above[0,$&prior]
        let pulses = floor(mean(steps gt 0)*length(steps) + 0.5)
      end
    end
  end
  if k lt 3
    if abs(stuck_high - expected_stuck[k]) gt 0.02
      echo "error: the stuck test reads $&stuck_high ns on $case"
      let rule_ok = 0
    end
    if pulses ne expected_pulses[k]
      echo "error: the pulse test reads $&pulses on $case"
      let rule_ok = 0
    end
  end
  let k = k + 1
end
if rule_ok eq 1
  if stuck_high gt 0
    echo "stuck_high_ns = $&stuck_high"
    echo "restart_pulses = $&pulses"
  else
    echo "error: out was not high when en fell, or never fell, or the ring never restarted"
  end
end
alterparam reset_case = 0
destroy all

* Gate sweep at 1 GHz. The gate opens near the DCO edge at 1.25 ns and closes near 3.25 ns,
* so every run holds one to three whole pulses. A coarse pass in 20 ps steps
* finds the phases at which the opening and the closing slip by one cycle.
* The fine pass then steps both edges together in 1 ps, each from 50 ps before
* its coarse slip phase to 30 ps after it, because the flops sample a rising
* and a falling gate at different times. Every high time and every low time
* between pulses counts, and a run whose output rises above 0.2 vdd outside
* its pulses counts as a zero.
alterparam tclk = 1n
alterparam sweep = 1
set min_share = 1
set min_open = 0
set min_close = 0
set open_slip = -999
set close_slip = -999
set first_prev = 0
set last_prev = 0
let pass = 0
let fresh = 1
let step = 20
let offset = -120
let offset_stop = 200
let open_base = 0
let close_base = 0
while pass lt 2
  let open_phase = open_base + offset
  let close_phase = close_base + offset
  alterparam open_phase = $&open_phase
  alterparam close_phase = $&close_phase
  reset
  tran 2p 6.6n 0 20p > /dev/null

  * pulses from 2.6 ns, after the start-up pulse and before the first that the gate can pass
  let half = v(vdd)[0]/2
  let runt = 0.2*v(vdd)[0]
  meas tran peak max v(out) from=2.6n to=6.6n > /dev/null
  let share = 0
  let first = 0
  let last = 0
  if peak gt half
    meas tran t_last when v(out)=$&half rise=last > /dev/null
    meas tran t_rise when v(out)=$&half rise=1 td=2.6n > /dev/null
    let first = t_rise
    let t_early = t_rise - 100p
    meas tran glitch max v(out) from=2.6n to=$&t_early > /dev/null
    let share = 1
    if glitch gt runt
      let share = 0
    end
    let more = 1
    while more gt 0
      meas tran t_fall when v(out)=$&half fall=1 td=$&t_rise > /dev/null
      let high = (t_fall - t_rise)/1n
      if high lt share
        let share = high
      end
      let last = t_fall
      let gap_from = t_fall + 100p
      if t_rise lt t_last
        meas tran t_next when v(out)=$&half rise=1 td=$&t_fall > /dev/null
        let low = (t_next - t_fall)/1n
        if low lt share
          let share = low
        end
        let gap_to = t_next - 100p
        meas tran glitch max v(out) from=$&gap_from to=$&gap_to > /dev/null
        if glitch gt runt
          let share = 0
        end
        let t_rise = t_next
      else
        meas tran glitch max v(out) from=$&gap_from to=6.6n > /dev/null
        if glitch gt runt
          let share = 0
        end
        let more = 0
      end
    end
  end
  echo "sweep open $&open_phase ps, close $&close_phase ps: share $&share, first rise $&first s, last fall $&last s"
  if share lt $min_share
    set min_share = $&share
    set min_open = $&open_phase
    set min_close = $&close_phase
  end

  * slips of one cycle in the first rise and the last fall
  if fresh eq 0
    if abs(first - $first_prev) gt 0.5n
      set open_slip = $&open_phase
    end
    if abs(last - $last_prev) gt 0.5n
      set close_slip = $&close_phase
    end
  end
  set first_prev = $&first
  set last_prev = $&last
  destroy all
  let fresh = 0

  let offset = offset + step
  if offset gt offset_stop
    if pass eq 0
      if $open_slip eq -999
        break
      end
      if $close_slip eq -999
        break
      end
      let open_base = $open_slip
      let close_base = $close_slip
      let offset = -50
      let offset_stop = 30
      let step = 1
      let fresh = 1
    end
    let pass = pass + 1
  end
end

* Without both slips the sweep missed the flops, and no figure is printed.
if pass eq 2
  echo "min_pulse_share = $min_share"
  echo "min_pulse_open_phase_ps = $min_open"
  echo "min_pulse_close_phase_ps = $min_close"
  echo "open_slip_phase_ps = $open_slip"
  echo "close_slip_phase_ps = $close_slip"
else
  echo "error: no gate slip found between -120 and 200 ps"
end
.endc

.end
