divider: ratios 5 to 10 up to the highest counting clock, run release, power at 1 GHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The first run uses the lowest clock that the divider must count at the corner,
* keyed on the supply (1.14 V slow, 1.2 V typical, 1.26 V fast), and goes on to
* 1 GHz for the power figure. Later runs set fclk and leave the tail out.
.param fclk = {vdd < 1.17 ? 1.45e9 : (vdd > 1.23 ? 2.3e9 : 1.75e9)}
.param power_tail = 1
* search = 0 stops after the first run, for a script that needs only its figures
.param search = 1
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
.param tstop = {power_tail ? tslow + 14n : tfast}

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* test clock, then 1 GHz for the power figure, joined while both are low
vfast fastsrc 0 PULSE(0 {vdd} {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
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
.option method=trap klu
.tran {tclk/50} {tstop} 0 {tclk/50} uic

.csparam search = {search}
.csparam power_tail = {power_tail}

.control
save v(out) v(run) v(clk) v(vdd) v(fastsrc) i(vdut)

* Search for the highest clock at which every ratio counts exactly, to 50 MHz.
* After a first run that counts, the search goes to 1/(1.33 delay), which lay
* within 3 % of the highest counting clock at tt, ss and ff, and then climbs
* in 100 MHz steps until a run fails or falls in 100 MHz steps from the
* lowest failure, and last tries the 50 MHz between. A first run that
* miscounts falls in 200 MHz steps until one passes. Frequencies are in MHz.
let f = 0
let f_pass = 0
let f_fail = 0
let done = 0
let first_run = 1
while done eq 0
  if first_run eq 0
    let fclk = f*1e6
    alterparam fclk = $&fclk
    alterparam power_tail = 0
    reset
  end
  run > /dev/null
  let half = v(vdd)[0]/2

  * clock period from its source, since the first run takes the deck's own
  meas tran src_rise1 when v(fastsrc)=$&half rise=2 > /dev/null
  meas tran src_rise2 when v(fastsrc)=$&half rise=3 > /dev/null
  let tclk = src_rise2 - src_rise1
  let f = floor(1e-6/tclk + 0.5)
  let tfast = 68*tclk

  * Rising edges of out before the clock switch. Rise k-1 to k must span
  * k+2 cycles for k = 3..8 (ratios 5 to 10). High times are taken on the
  * first seven pulses, since the eighth ends on the slower clock. An output
  * that stops high, or a rise that the measure finds twice, fails the run.
  meas tran t_run when v(run)=$&half rise=1 > /dev/null
  meas tran peak max v(out) from=$&t_run to=$&tfast > /dev/null
  let count = 0
  let exact = 1
  let high_min = 100
  let ratios = vector(9)
  if peak gt half
    meas tran t_last when v(out)=$&half rise=last > /dev/null
    let t = t_run
    let prev = 0
    let t_end = time[length(time) - 1]
    while t lt t_last
      let t_from = t + 1p
      meas tran t_next when v(out)=$&half rise=1 td=$&t_from > /dev/null
      if t_next le t
        let exact = 0
        break
      end
      if t_next gt tfast
        break
      end
      let count = count + 1
      if count eq 1
        let t_first = t_next
      end
      if count ge 3
        let ratio = (t_next - prev)/tclk
        if count le 8
          if abs(ratio - count - 2) gt 0.25
            let exact = 0
          end
          let ratios[count] = ratio
        end
      end
      if count le 7
        meas tran low_after min v(out) from=$&t_next to=$&t_end > /dev/null
        if low_after gt half
          let exact = 0
          break
        end
        meas tran t_fall when v(out)=$&half fall=1 td=$&t_next > /dev/null
        let high = (t_fall - t_next)/tclk
        if high lt high_min
          let high_min = high
        end
      end
      let prev = t_next
      let t = t_next
    end
  end
  if count lt 8
    let exact = 0
  end
  echo "search $&f MHz: $&count rising edges, exact $&exact"

  * figures of the first run
  if first_run eq 1
    if count ge 8
      let ratio5 = ratios[3]
      let ratio6 = ratios[4]
      let ratio7 = ratios[5]
      let ratio8 = ratios[6]
      let ratio9 = ratios[7]
      let ratio10 = ratios[8]
      echo "ratio5 = $&ratio5"
      echo "ratio6 = $&ratio6"
      echo "ratio7 = $&ratio7"
      echo "ratio8 = $&ratio8"
      echo "ratio9 = $&ratio9"
      echo "ratio10 = $&ratio10"
      echo "high_cycles = $&high_min"
    end
    if count ge 1
      let latency_cycles = (t_first - t_run)/tclk
      let t_from = 14*tclk
      meas tran t_launch when v(clk)=$&half rise=1 td=$&t_from > /dev/null
      let delay_ps = (t_first - t_launch)*1e12
      echo "latency_cycles = $&latency_cycles"
      echo "delay_ps = $&delay_ps"
    end
    if power_tail eq 1
      let tslow = (floor(tfast/1n) + 2)*1n
      let p_from = tslow + 3n
      let p_to = tslow + 13n
      meas tran supply avg i(vdut) from=$&p_from to=$&p_to > /dev/null
      let power_mw = -supply*2*half*1e3
      echo "power_mw = $&power_mw"
    end
    echo "f_test_mhz = $&f"
  end

  * next frequency
  if exact eq 1
    if f gt f_pass
      let f_pass = f
    end
  else
    if f_fail eq 0
      let f_fail = f
    end
    if f lt f_fail
      let f_fail = f
    end
  end
  if first_run eq 1
    if exact eq 1
      let f_next = 50*floor(1e6/(1.33*delay_ps)/50 + 0.5)
      let f = f + 50
      if f_next gt f
        let f = f_next
      end
    else
      let f = f - 200
    end
  else
    if f_fail eq 0
      let f = f_pass + 100
    else
      if f_pass eq 0
        let f = f - 200
      else
        if f_fail - f_pass gt 100
          let f = f_fail - 100
        else
          if f_fail - f_pass gt 50
            let f = f_pass + 50
          else
            let done = 1
          end
        end
      end
    end
  end
  if f lt 500
    let done = 1
  end
  if f gt 4000
    let done = 1
  end
  if search eq 0
    let done = 1
  end
  let first_run = 0
  destroy all
end

* No figure without a passing run, so that a divider that never counts fails its rows
if f_pass gt 0
  echo "f_count_max_mhz = $&f_pass"
else
  echo "error: the divider miscounts at every clock down to 500 MHz"
end
.endc

.end
