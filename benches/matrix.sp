* Delay matrix: tap spacing and duty cycle at fref_mhz
.include top/matrix.spice

.param period={1u/fref_mhz}
* Halving the step (steps_per_cycle=400, typical corner, 250 MHz) moved the
* spacings by 0.31 ps at most and the duty cycles by 0.03 %.
.param steps_per_cycle=200
.csparam period={period}
.csparam vsupply={vdd}
.csparam steps_per_cycle={steps_per_cycle}
.options method=trap klu

* supplies
vdd vdd 0 {vdd}
vadc vdd_adc 0 {vdd}

* Reference through its source impedance. The taps rest low, and the first rising
* edge out of rest runs up to half a line slow while it charges the floating plates
* of the unused loads, so the first pulse is stretched to 0.75 T to keep it from
* being swallowed. Every later cycle has 50 % duty and repeats from the second fall.
.param start=0.1n
vref ref_src 0 pwl(0 {vdd} {start} {vdd} {start+80p} 0 {start+0.75*period} 0 {start+0.75*period+80p} {vdd}
+ {start+1.25*period} {vdd} {start+1.25*period+80p} 0 {start+1.75*period} 0 {start+1.75*period+80p} {vdd}
+ {start+2.25*period} {vdd}) r={start+1.25*period}
rref ref_src ref_in 200
xref ref_in clk clk_ref vdd 0 refbuf
* divider clock pin and its route
cref clk_ref 0 10f

* control inputs, set from the control block
vctrl vctrl 0 {0.5*vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0

xbias vctrl vcn vcp vdd 0 bias
xmatrix clk vcn vcp c0 c1 c2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ ph32 vdd 0 matrix

* tap load set: three buffer inputs and the ADC switch driver on its own supply
.subckt tapload tap vdd vdd_adc vss
xbuf1 out1 tap vdd vss sg13g2_buf_1
xbuf2 out2 tap vdd vss sg13g2_buf_1
xbuf3 out3 tap vdd vss sg13g2_buf_1
xadc adc tap vdd_adc vss sg13g2_inv_4
cadc adc vss 100f
.ends tapload

xload0 ph0 vdd vdd_adc 0 tapload
xload1 ph1 vdd vdd_adc 0 tapload
xload2 ph2 vdd vdd_adc 0 tapload
xload3 ph3 vdd vdd_adc 0 tapload
xload4 ph4 vdd vdd_adc 0 tapload
xload5 ph5 vdd vdd_adc 0 tapload
xload6 ph6 vdd vdd_adc 0 tapload
xload7 ph7 vdd vdd_adc 0 tapload
xload8 ph8 vdd vdd_adc 0 tapload
xload9 ph9 vdd vdd_adc 0 tapload
xload10 ph10 vdd vdd_adc 0 tapload
xload11 ph11 vdd vdd_adc 0 tapload
xload12 ph12 vdd vdd_adc 0 tapload
xload13 ph13 vdd vdd_adc 0 tapload
xload14 ph14 vdd vdd_adc 0 tapload
xload15 ph15 vdd vdd_adc 0 tapload
xload16 ph16 vdd vdd_adc 0 tapload
xload17 ph17 vdd vdd_adc 0 tapload
xload18 ph18 vdd vdd_adc 0 tapload
xload19 ph19 vdd vdd_adc 0 tapload
xload20 ph20 vdd vdd_adc 0 tapload
xload21 ph21 vdd vdd_adc 0 tapload
xload22 ph22 vdd vdd_adc 0 tapload
xload23 ph23 vdd vdd_adc 0 tapload
xload24 ph24 vdd vdd_adc 0 tapload
xload25 ph25 vdd vdd_adc 0 tapload
xload26 ph26 vdd vdd_adc 0 tapload
xload27 ph27 vdd vdd_adc 0 tapload
xload28 ph28 vdd vdd_adc 0 tapload
xload29 ph29 vdd vdd_adc 0 tapload
xload30 ph30 vdd vdd_adc 0 tapload
xload31 ph31 vdd vdd_adc 0 tapload
xload32 ph32 vdd vdd_adc 0 tapload

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every tran opens a new plot, and a vector made there is gone for the next run,
* so the search state is kept in the const plot.
setplot const
let vhalf = vsupply/2
let tstep = period/steps_per_cycle
let settled = 2p
let vmid = 0.50*vsupply
let vlow = 0.33*vsupply
let vmin = 0.2*vsupply
let mid_lines = vector(8)*0 - 1
let low_lines = vector(8)*0 - 1
let stage = 0
let bit = 4
let code = 0
let trial = 0
let vset = 0
let vctrl_set = 0
let close = 0.005
let va = 0
let ga = 0
let vb = 0
let gb = 0
let vshort = 0
let gshort = 0
let vlong = 0
let glong = 0
let bracket = 0
let line = 0
let previous = 0
let drift = 1
let runs = 0
let level0 = 0
let level1 = 0
let level2 = 0
let tlimit = 0
let stop_at = 0
let first = 2
let wanted = 1
let deadline = 0
let lost = 0
let tap = 0
let at = 0
let start0 = 0

* Load code and VCTRL from short runs out of rest. Each stops when the second launch
* edge reaches tap 32, and its line is 1 to 2 % short of the settled line.
*   stage 0: the largest code shorter than T at vmid, one bit at a time
*   stage 1: one code up if that code is still shorter than T at vlow
*   stage 2: the chosen code at vmid and vlow, where not run yet
*   stage 3: VCTRL by secant steps on T/line - 1, which is closer to linear than
*            the line itself, bisecting instead where a step would leave the
*            bracket, until the line is within 0.5 % of T
while stage < 4
  if stage = 0
    let trial = code + bit
    let vset = vmid
  end
  if stage = 1
    let trial = code
    let vset = vlow
  end
  if stage = 2
    let trial = code
    if mid_lines[code] < 0
      let vset = vmid
    else
      let vset = vlow
    end
  end
  if stage = 3
    let trial = code
    let vset = vb - gb*(vb - va)/(gb - ga)
    if bracket > 0.5
      if (vset - vshort)*(vset - vlong) >= 0
        let vset = (vshort + vlong)/2
      end
    end
    if vset < vmin
      let vset = vmin
    end
    if vset > vsupply
      let vset = vsupply
    end
  end

  reset
  let level2 = vsupply*floor(trial/4)
  let level1 = vsupply*(floor(trial/2) - 2*floor(trial/4))
  let level0 = vsupply*(trial - 2*floor(trial/2))
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vctrl dc = $&vset
  let stop_at = 2.25*period
  let deadline = 5*period
  let at = 0
  let tlimit = 40*period
  delete all
  stop when time > $&stop_at
  tran $&tstep $&tlimit 0 $&tstep
  let runs = runs + 1

  let wanted = first
  * follow launch edge `wanted` from tap 0 to tap 32, four taps at a time
  let tap = 0
  let lost = 0
  while tap < 32.5
    let rising = v(ph$&tap) gt vhalf
    let points = length(rising)
    let later = time[1,points-1] gt at
    if tap = 0
      let later = later*0 + 1
    end
    let found = mean((rising[1,points-1] gt rising[0,points-2])*later)*(points-1)
    if tap = 0
      let found = found - wanted + 1
    end
    if found > 0.5
      let hop = -1
      if tap = 0
        meas tran hop when v(ph0)=$&vhalf rise=$&wanted > /dev/null
      else
        meas tran hop when v(ph$&tap)=$&vhalf rise=1 td=$&at > /dev/null
      end
      if hop < 0
        echo "error: matrix: edge $&wanted lost at tap $&tap"
        quit 1
      end
      if tap = 0
        let start0 = hop
      end
      let at = hop
      let tap = tap + 4
    else
      if time[length(time)-1] > deadline
        let lost = 1
        break
      end
      let stop_at = time[length(time)-1] + period/8
      delete all
      stop when time > $&stop_at
      resume
    end
  end
  let line = at - start0
  if lost > 0.5
    * the edge died on the way or is over three periods late: far too slow
    let line = 10*period
  end
  echo "search: code $&trial, vctrl $&vset V, line $&line s"

  if stage = 3
    let va = vb
    let ga = gb
    let vb = vset
    let gb = period/line - 1
    if abs(gb) <= close
      let stage = 4
    else
      if runs >= 14
        echo "error: matrix: VCTRL search did not converge"
        quit 1
      end
      if bracket < 0.5
        if abs(vb - va) < 1u
          echo "error: matrix: the line cannot reach T within the VCTRL range"
          quit 1
        end
      end
      if gb > 0
        let vshort = vb
        let gshort = gb
      else
        let vlong = vb
        let glong = gb
      end
      if gshort > 0
        if glong < 0
          let bracket = 1
        end
      end
    end
  end
  if stage = 2
    if vset = vmid
      let mid_lines[code] = line
    else
      let low_lines[code] = line
    end
  end
  if stage = 1
    let low_lines[code] = line
    if line < period
      if code < 7
        let code = code + 1
      end
    end
    let stage = 2
  end
  if stage = 0
    let mid_lines[trial] = line
    if line < period
      let code = trial
    end
    let bit = bit/2
    if bit < 1
      let stage = 1
    end
  end
  if stage = 2
    if mid_lines[code] > 0
      if low_lines[code] > 0
        let va = vmid
        let ga = period/mid_lines[code] - 1
        let vb = vlow
        let gb = period/low_lines[code] - 1
        if gb >= ga
          echo "error: matrix: the line does not shorten as VCTRL rises"
          quit 1
        end
        if ga > 0
          let vshort = va
          let gshort = ga
        else
          let vlong = va
          let glong = ga
        end
        if gb > 0
          let vshort = vb
          let gshort = gb
        else
          let vlong = vb
          let glong = gb
        end
        if gshort > 0
          if glong < 0
            let bracket = 1
          end
        end
        let stage = 3
      end
    end
  end
end

* Settled run: the last search run goes on until the line moves by less than 2 ps
* from one edge to the next. The line is then 1 to 2 % long, and bringing it back
* to T would take as long again, since a VCTRL step needs several periods to pass
* the bias. The post script scales the edge to a line of exactly T instead.
let vctrl_set = vb
let wanted = first
let stop_at = at + 1.125*period
delete all
stop when time > $&stop_at
resume

while abs(drift) > settled
  let wanted = wanted + 1
  if wanted > first + 24
    echo "error: matrix: the line did not settle within 24 periods"
    quit 1
  end
  let previous = line
  let deadline = at + 3*period
  * follow launch edge `wanted` from tap 0 to tap 32, four taps at a time
  let tap = 0
  let lost = 0
  while tap < 32.5
    let rising = v(ph$&tap) gt vhalf
    let points = length(rising)
    let later = time[1,points-1] gt at
    if tap = 0
      let later = later*0 + 1
    end
    let found = mean((rising[1,points-1] gt rising[0,points-2])*later)*(points-1)
    if tap = 0
      let found = found - wanted + 1
    end
    if found > 0.5
      let hop = -1
      if tap = 0
        meas tran hop when v(ph0)=$&vhalf rise=$&wanted > /dev/null
      else
        meas tran hop when v(ph$&tap)=$&vhalf rise=1 td=$&at > /dev/null
      end
      if hop < 0
        echo "error: matrix: edge $&wanted lost at tap $&tap"
        quit 1
      end
      if tap = 0
        let start0 = hop
      end
      let at = hop
      let tap = tap + 4
    else
      if time[length(time)-1] > deadline
        let lost = 1
        break
      end
      let stop_at = time[length(time)-1] + period/8
      delete all
      stop when time > $&stop_at
      resume
    end
  end
  let line = at - start0
  if lost > 0.5
    echo "error: matrix: edge $&wanted did not reach tap $&tap in the settled run"
    quit 1
  end
  let drift = line - previous
  echo "settle: edge $&wanted, line $&line s"
  if abs(drift) > settled
    let stop_at = at + 1.125*period
    delete all
    stop when time > $&stop_at
    resume
  end
end

echo "code = $&code"
echo "vctrl_v = $&vctrl_set"
echo "search_iterations = $&runs"
wrdata matrix.txt v(vdd) v(ref_in) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30) v(ph31) v(ph32)
.endc
.end
