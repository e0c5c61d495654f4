DCO stall margin: a small kick at the ring's mid-rail point, coarse 0 and fine 0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The ring is started from its operating point, where every node sits near
* mid-rail, and one node is kicked by a few mV. If that point is stable the
* kick dies away and the ring stays stalled, which is how the rejected sizings
* failed after a code step. The loop below lowers the starving current, then
* the supply. At the lowered current the kick must still grow. Near 0.45 V a
* kick neither grew nor died within the run, so at a sagged supply it must
* reach a quarter of the supply by the end of the run (a prompt start).

* split: extra reference diode fingers on nbias, each the size of the bias
* cell's own four, so the DAC units and the starving devices carry 4/(4 + split)
* of their nominal current. split_off = 1 parks the fingers for the nominal run.
* Times scale with the inverse current, since the ring slows in proportion.
.param split = 1
.param split_off = 1
.param supply = {vdd}
.param scale = {split_off ? 1 : (4 + split)/4}
.param kick_time = 1n
.param stop_time = {kick_time + 30n*scale}

* supplies
vdd vdd 0 {supply}
vsplit split_source 0 {split_off ? supply : 0}

* enables high and codes at zero, static through 50 ohm
vbias_en sbe 0 {supply}
rbias_en sbe bias_en 50
vdco_en sde 0 {supply}
rdco_en sde dco_en 50
vbyp sby 0 0
rbyp sby byp 50
vcode scode 0 0
rc0 scode c0 50
rc1 scode c1 50
rc2 scode c2 50
rc3 scode c3 50
rc4 scode c4 50
rf0 scode f0 50
rf1 scode f1 50
rf2 scode f2 50
rf3 scode f3 50
rf4 scode f4 50
rf5 scode f5 50
rf6 scode f6 50
rf7 scode f7 50

* cells and the next-stage load
xbias vdd 0 bias_en nbias bias
xdco vdd 0 nbias dco_en byp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 out dco
xload load out vdd 0 sg13g2_buf_1
cload out 0 20f

* current split, parked with its source at the supply
xsplit nbias nbias split_source 0 sg13_lv_nmos w=1u l=2u m={split}

* kick of 15 aC into ring node ra, a few mV on its 10 fF or so
ikick 0 xdco.ra pulse(0 1u {kick_time} 5p 5p 10p 1)

* Known answers for the start test, on the ring's windows: a kick that grows,
* one that dies, a full swing that holds, and a full swing that collapses.
bgrow test_grow 0 v = {u(time - kick_time)*1m*exp(0.15e9*(time - kick_time)/scale)*sin(2*3.1416*0.4e9*(time - kick_time)/scale)}
bdie test_die 0 v = {u(time - kick_time)*3m*exp(-0.05e9*(time - kick_time)/scale)*sin(2*3.1416*0.4e9*(time - kick_time)/scale)}
bfull test_full 0 v = {u(time - kick_time)*0.5*supply*sin(2*3.1416*0.3e9*(time - kick_time)/scale)}
bfall test_fall 0 v = {u(time - kick_time)*0.5*supply*exp(-0.3e9*(time - kick_time)/scale)*sin(2*3.1416*0.3e9*(time - kick_time)/scale)}
rgrow test_grow 0 1k
rdie test_die 0 1k
rfull test_full 0 1k
rfall test_fall 0 1k

.option method=trap
.tran {10p*scale} {stop_time} 0 {10p*scale}

.csparam supply_nominal = {vdd}
.csparam kick_at = {kick_time}

.control
save v(xdco.ra) v(xdco.rb) v(test_grow) v(test_die) v(test_full) v(test_fall)

* results of the last run
let early = -1
let late = -1
let starts = -1
let test_early = -1
let test_late = -1
let expected = vector(4)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected_prompt = vector(4)
let expected_prompt[0] = 0
let expected_prompt[1] = 0
let expected_prompt[2] = 1
let expected_prompt[3] = 0

* search state: currents as split counts, supplies in volts
let split_grow = 0
let split_stop = -1
let split_limit = 1023
let supply_grow = supply_nominal
let supply_stop = 0.4
let runs = 0
let phase = 0
let nominal = 1
let split_next = 1
let supply_next = supply_nominal
let done = 0

* Phases: 0 the nominal run; 1 splits of 1, 3, 7 ... 1023 until the kick dies;
* 2 bisection of the split to about 6 %; 3 bisection of the supply for a
* prompt start at the nominal current, between 0.4 V and the corner's supply,
* to 5 mV.
while done eq 0
  alterparam split_off = $&nominal
  alterparam split = $&split_next
  alterparam supply = $&supply_next
  reset
  run > /dev/null
  let runs = runs + 1

  * windows 2 to 8 and 24 to 30 ns after the kick at the nominal current
  let scale = 1
  if nominal eq 0
    let scale = (4 + split_next)/4
  end
  let early_from = kick_at + 2n*scale
  let early_to = kick_at + 8n*scale
  let late_from = kick_at + 24n*scale
  let late_to = kick_at + 30n*scale

  * The kick starts the ring when the late swing beats the early one, or
  * is a quarter of the supply.
  let large = supply_next/4
  let swing = abs(v(xdco.ra) - v(xdco.rb) - (v(xdco.ra)[0] - v(xdco.rb)[0]))
  let early = -1
  let late = -1
  meas tran early max swing from=$&early_from to=$&early_to > /dev/null
  meas tran late max swing from=$&late_from to=$&late_to > /dev/null
  if early lt 0
    echo "error: no swing measured after the kick in run $&runs"
    break
  end
  if late lt 0
    echo "error: no swing measured at the end of run $&runs"
    break
  end
  let limit = early
  if large lt limit
    let limit = large
  end
  let starts = 0
  if late gt limit
    let starts = 1
  end
  let prompt = 0
  if late gt large
    let prompt = 1
  end

  * the same rule on the known answers
  let k = 0
  foreach name test_grow test_die test_full test_fall
    let test_swing = abs(v($name))
    let test_early = -1
    let test_late = -1
    meas tran test_early max test_swing from=$&early_from to=$&early_to > /dev/null
    meas tran test_late max test_swing from=$&late_from to=$&late_to > /dev/null
    let test_limit = test_early
    if large lt test_limit
      let test_limit = large
    end
    let test_starts = 0
    if test_late gt test_limit
      let test_starts = 1
    end
    if test_early lt 0
      let test_starts = -1
    end
    let test_prompt = 0
    if test_late gt large
      let test_prompt = 1
    end
    if test_late lt 0
      let test_starts = -1
    end
    if test_starts ne expected[k]
      echo "error: the start test reads $&test_starts on $name in run $&runs"
      let done = 2
    end
    if test_prompt ne expected_prompt[k]
      echo "error: the prompt start test reads $&test_prompt on $name in run $&runs"
      let done = 2
    end
    let k = k + 1
  end
  if done eq 2
    break
  end
  echo "run $&runs: split $&split_next nominal $&nominal, supply $&supply_next V, early $&early V, late $&late V, starts $&starts, prompt $&prompt"

  * next run
  if phase eq 0
    if starts eq 0
      let split_stop = 0
      let done = 1
    else
      let phase = 1
      let nominal = 0
    end
  else
    if phase eq 1
      if starts eq 1
        let split_grow = split_next
        if split_next ge split_limit
          let phase = 3
        else
          let split_next = 2*split_next + 1
        end
      else
        let split_stop = split_next
        let phase = 2
      end
    else
      if phase eq 2
        if starts eq 1
          let split_grow = split_next
        else
          let split_stop = split_next
        end
      else
        if prompt eq 1
          let supply_grow = supply_next
        else
          let supply_stop = supply_next
        end
      end
    end
  end
  if phase eq 2
    if split_stop - split_grow gt 1 + floor(split_grow/16)
      let split_next = floor((split_grow + split_stop)/2)
    else
      let phase = 3
    end
  end
  if phase eq 3
    let nominal = 1
    let split_next = 1
    if supply_grow - supply_stop gt 0.0051
      let supply_next = floor((supply_grow + supply_stop)*100)/200
      if supply_next le supply_stop
        let supply_next = supply_stop + 0.005
      end
    else
      let done = 1
    end
  end
  destroy all
end

* figures only from a search that ended normally
if done eq 1
  echo "stall_runs = $&runs"
  if split_stop eq 0
    echo "stall_nominal_starts = 0"
  else
    echo "stall_nominal_starts = 1"
    let fraction_grow = 4/(4 + split_grow)
    let margin = 1/fraction_grow
    echo "stall_current_fraction = $&fraction_grow"
    echo "stall_current_margin = $&margin"
    if split_stop gt 0
      let fraction_stop = 4/(4 + split_stop)
      echo "stall_current_fraction_stops = $&fraction_stop"
      echo "stall_current_found = 1"
    else
      echo "stall_current_found = 0"
    end
    let sag = supply_nominal - supply_grow
    echo "stall_supply_v = $&supply_grow"
    echo "stall_supply_sag_v = $&sag"
  end
end
.endc

.end
