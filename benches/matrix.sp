* Delay matrix: tap spacing and duty cycle at fref_mhz
.include top/matrix.spice

.param period={1u/fref_mhz}
.param search_steps=100
.param final_steps=200
.csparam period={period}
.csparam vsupply={vdd}
.csparam search_steps={search_steps}
.csparam final_steps={final_steps}
.options method=trap klu

* supplies
vdd vdd 0 {vdd}
vadc vdd_adc 0 {vdd}

* reference through its source impedance, resting high until it starts at 0.1 ns
vref ref_src 0 pulse({vdd} 0 0.1n 80p 80p {period/2-80p} {period})
rref ref_src ref_in 200
xref ref_in clk clk_ref vdd 0 refbuf
* divider clock pin and its route
cref clk_ref 0 10f

* control inputs, stepped by the search below
vctrl vctrl 0 {0.5*vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0

xbias vctrl vcn vcp ipump vdd 0 bias
* the pump's reference diode as the bias generator's load
xipump ipump ipump 0 0 sg13_lv_nmos w=16u l=10u ng=8
xmatrix clk vcn vcp c0 c1 c2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ ph32 vdd 0 matrix

* Tap load set: the mux, sampler and PFD inputs and the ADC switch driver on its own
* supply. The three kit buf_1 inputs are one input stage of three times the width, with
* their second stages as 7.5 fF, because the second stages only add simulation time.
* Three separate stages gave the same lines to 0.01 ps.
.subckt bufinputs a vdd vss
xn y a vss vss sg13_lv_nmos w=1.65u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2.52u l=0.13u
cy y vss 7.5f
.ends bufinputs

.subckt tapload tap vdd vdd_adc vss
xinputs tap vdd vss bufinputs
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

* rest state with the reference high, so the operating point needs no gmin stepping
.nodeset v(xmatrix.xlaunch.e)=0 v(xmatrix.xlaunch.early)={vdd} v(xmatrix.xlaunch.r)=0 v(xmatrix.xlaunch.late)={vdd}
.nodeset v(xmatrix.iclk0)=0 v(xmatrix.iclk1)=0 v(xmatrix.iclk2)=0 v(xmatrix.iclk3)=0
.nodeset v(xmatrix.xcol0.m0)={vdd} v(xmatrix.xcol0.m1)={vdd} v(xmatrix.xcol0.m2)={vdd} v(xmatrix.xcol0.m3)={vdd}
.nodeset v(xmatrix.xcol1.m0)={vdd} v(xmatrix.xcol1.m1)={vdd} v(xmatrix.xcol1.m2)={vdd} v(xmatrix.xcol1.m3)={vdd}
.nodeset v(xmatrix.xcol2.m0)={vdd} v(xmatrix.xcol2.m1)={vdd} v(xmatrix.xcol2.m2)={vdd} v(xmatrix.xcol2.m3)={vdd}
.nodeset v(xmatrix.xcol3.m0)={vdd} v(xmatrix.xcol3.m1)={vdd} v(xmatrix.xcol3.m2)={vdd} v(xmatrix.xcol3.m3)={vdd}
.nodeset v(xmatrix.xcol4.m0)={vdd} v(xmatrix.xcol4.m1)={vdd} v(xmatrix.xcol4.m2)={vdd} v(xmatrix.xcol4.m3)={vdd}
.nodeset v(xmatrix.xcol5.m0)={vdd} v(xmatrix.xcol5.m1)={vdd} v(xmatrix.xcol5.m2)={vdd} v(xmatrix.xcol5.m3)={vdd}
.nodeset v(xmatrix.xcol6.m0)={vdd} v(xmatrix.xcol6.m1)={vdd} v(xmatrix.xcol6.m2)={vdd} v(xmatrix.xcol6.m3)={vdd}
.nodeset v(xmatrix.xcol7.m0)={vdd} v(xmatrix.xcol7.m1)={vdd} v(xmatrix.xcol7.m2)={vdd} v(xmatrix.xcol7.m3)={vdd}
.nodeset v(xmatrix.xcol8.m0)={vdd} v(xmatrix.xcol8.m1)={vdd} v(xmatrix.xcol8.m2)={vdd} v(xmatrix.xcol8.m3)={vdd}
.nodeset v(xmatrix.xcol9.m0)={vdd} v(xmatrix.xcol9.m1)={vdd} v(xmatrix.xcol9.m2)={vdd} v(xmatrix.xcol9.m3)={vdd}
.nodeset v(xmatrix.xcol10.m0)={vdd} v(xmatrix.xcol10.m1)={vdd} v(xmatrix.xcol10.m2)={vdd} v(xmatrix.xcol10.m3)={vdd}
.nodeset v(xmatrix.n0_0)=0 v(xmatrix.n1_0)=0 v(xmatrix.n2_0)=0 v(xmatrix.n3_0)=0
.nodeset v(xmatrix.n0_1)=0 v(xmatrix.n1_1)=0 v(xmatrix.n2_1)=0 v(xmatrix.n3_1)=0
.nodeset v(xmatrix.n0_2)=0 v(xmatrix.n1_2)=0 v(xmatrix.n2_2)=0 v(xmatrix.n3_2)=0
.nodeset v(xmatrix.n0_3)=0 v(xmatrix.n1_3)=0 v(xmatrix.n2_3)=0 v(xmatrix.n3_3)=0
.nodeset v(xmatrix.n0_4)=0 v(xmatrix.n1_4)=0 v(xmatrix.n2_4)=0 v(xmatrix.n3_4)=0
.nodeset v(xmatrix.n0_5)=0 v(xmatrix.n1_5)=0 v(xmatrix.n2_5)=0 v(xmatrix.n3_5)=0
.nodeset v(xmatrix.n0_6)=0 v(xmatrix.n1_6)=0 v(xmatrix.n2_6)=0 v(xmatrix.n3_6)=0
.nodeset v(xmatrix.n0_7)=0 v(xmatrix.n1_7)=0 v(xmatrix.n2_7)=0 v(xmatrix.n3_7)=0
.nodeset v(xmatrix.n0_8)=0 v(xmatrix.n1_8)=0 v(xmatrix.n2_8)=0 v(xmatrix.n3_8)=0
.nodeset v(xmatrix.n0_9)=0 v(xmatrix.n1_9)=0 v(xmatrix.n2_9)=0 v(xmatrix.n3_9)=0
.nodeset v(xmatrix.n0_10)=0 v(xmatrix.n1_10)=0 v(xmatrix.n2_10)=0 v(xmatrix.n3_10)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(vdd) i(vdd) v(ref_in) v(xmatrix.iclk0) v(xmatrix.iclk1) v(xmatrix.iclk2) v(xmatrix.iclk3) v(xmatrix.n0_1)
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10)
save v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21)
save v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30) v(ph31) v(ph32)

* A vector made after the first tran would belong to that run's plot, so the search
* state lives in the const plot.
setplot const
let vhalf = vsupply/2
let tstep = period/search_steps
let search_offset = 5p
let target = period + search_offset
let search_tolerance = 5p
let trusted = 40p
let tolerance = 10p
let running = 0
let vmid = 0.50*vsupply
let vlow = 0.33*vsupply
let vmin = 0.2*vsupply
let mid_lines = vector(8)*0 - 1
let stage = 0
let bit = 4
let code = 0
let trial = 4
let vset = vmid
let lock = 0
let wait = 3
let measured = 0
let line = 0
let lines = vector(3)*0
let gain = 0
let va = 0
let ga = 0
let vb = 0
let gb = 0
let slope = 0
let first_slope = 1.5
let vf = 0
let gf = 0
let finals = 0
let restart = 0
let lag = 0.42
let ratio = 0
let first_change = 0
let second_change = 0
let estimate = 0
let newton = 0
let edges = 1
let edge = 0
let level0 = 0
let level1 = 0
let level2 = 0
let ready = 0
let stop_at = 0
let tlimit = 200*period
let now = 0
let at = 0
let start0 = 0
let tap = 0
let lost = 0

* One transient runs through the whole search, so every edge is counted only after the
* line has run for several periods. The code and VCTRL are stepped between edges.
*   stage 0: the largest code shorter than T at vmid, one bit at a time
*   stage 2: VCTRL by Newton steps on T/line - 1 from vmid, which follows the cell current
*            and is close to linear. The first step takes a slope of 1.5 per volt (0.95 to
*            1.75 seen over the corners), later ones the secant through the last two
*            readings at least 5 mV apart. If the lock point lies below vlow, the code is
*            still short there, and the rule takes one code up and steps again from that
*            code's vmid reading.
*   stage 3: a second transient at T/200 from rest at the code and VCTRL found, three
*            periods of clocking, then one edge, which must be within 10 ps of T
*
* A code step has moved the line to within a few picoseconds of its new value by the first
* edge that leaves tap 0 a quarter period later, which is all the code rule needs. After a
* VCTRL step the bias takes several periods to follow, and 0.35 to 0.5 of the remaining
* error is left each period. So the first reading after the step from vmid takes the next
* three edges and extrapolates them to the line they are heading for, with the ratio of
* their two changes as the lag. Later readings take two edges and that ratio. A step taken
* from the second reading or later is not read back when that reading was within 40 ps,
* because the secant puts it within a few picoseconds and the second transient checks it.
*
* The search runs at T/100, where a period costs 0.7 of one at T/200 at slow and tt (at fast
* about as much, because the truncation error holds the step there). T/100 moves single tap
* spacings by up to 2.3 ps, so the edges that are written come from the second transient at
* T/200. At T/100 the line reads 5 to 11 ps longer than at T/200, so the search
* aims 5 ps long. If the second transient still reads more than 10 ps off T, it takes a
* Newton step and starts again from rest, so its edges always come three periods after rest.
* The post script scales the line to T. Scaling a line 0.3 to 12 ps off T moved no spacing
* by more than 0.4 ps at slow, the same as two successive edges at one setting differ.
while stage < 4
  let level2 = vsupply*floor(trial/4)
  let level1 = vsupply*(floor(trial/2) - 2*floor(trial/4))
  let level0 = vsupply*(trial - 2*floor(trial/2))
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vctrl dc = $&vset
  let ready = now + wait*period
  let stop_at = ready
  if running = 0
    let running = 1
    delete all
    stop when time > $&stop_at
    tran $&tstep $&tlimit 0 $&tstep
  else
    delete all
    stop when time > $&stop_at
    resume
  end

  let edge = 0
  let lost = 0
  while edge < edges
    * follow the first edge to reach tap 0 after `ready` through taps 8, 16 and 24 to tap 32
    let at = ready
    let tap = 0
    while tap < 32.5
      let rising = v(ph$&tap) gt vhalf
      let points = length(rising)
      let found = mean((rising[1,points-1] gt rising[0,points-2])*(time[0,points-2] gt at))*(points-1)
      if found > 0.5
        let hop = -1
        meas tran hop when v(ph$&tap)=$&vhalf rise=1 td=$&at > /dev/null
        if hop < 0
          echo "error: matrix: lost the edge at tap $&tap"
          quit 1
        end
        if tap = 0
          let start0 = hop
        end
        let at = hop
        let tap = tap + 8
      else
        let now = time[length(time)-1]
        if now > at + 3*period
          let lost = 1
          break
        end
        let stop_at = now + period/8
        delete all
        stop when time > $&stop_at
        resume
      end
    end
    let now = time[length(time)-1]
    if lost > 0.5
      break
    end
    let line = at - start0
    let lines[edge] = line
    let ready = start0 + period/2
    let edge = edge + 1
  end
  let measured = measured + 1

  * line heading for
  let estimate = line
  if edges > 2
    let first_change = lines[1] - lines[0]
    let second_change = lines[2] - lines[1]
    let ratio = lag
    if abs(first_change) > 3p
      let ratio = second_change/first_change
    end
    if ratio < 0.2
      let ratio = 0.2
    end
    if ratio > 0.7
      let ratio = 0.7
    end
    let estimate = line + second_change*ratio/(1 - ratio)
  end
  if edges = 2
    let estimate = line + (lines[1] - lines[0])*ratio/(1 - ratio)
  end
  if lost > 0.5
    * the edge died or lags by over three periods: far too slow
    let line = 10*period
    let estimate = line
  end
  echo "search: code $&trial, vctrl $&vset V, line $&line s, heading for $&estimate s"
  let gain = target/estimate - 1

  if stage = 3
    if abs(line - target) <= tolerance
      let stage = 4
    else
      * Each reading here comes from rest at T/200, so two of them 5 mV apart or more give
      * the slope. The search's secant can rest on a reading still leaning towards its
      * previous line: at tt, 320 MHz, one put the slope at a third of the line's and the
      * steps then swung between the ends of the range.
      if finals > 0
        if abs(vset - vf) >= 5m
          let slope = (gain - gf)/(vset - vf)
        end
      end
      let vf = vset
      let gf = gain
      let finals = finals + 1
      if slope <= 0
        echo "error: matrix: the line does not shorten as VCTRL rises"
        quit 1
      end
      let vset = vset - gain/slope
      if vset < vmin
        let vset = vmin
      end
      if vset > vsupply
        let vset = vsupply
      end
      let running = 0
      let now = 0
    end
  end

  if stage = 2
    let newton = newton + 1
    let lock = vset
    if abs(estimate - target) > search_tolerance
      if vset = vb
        let gb = gain
      else
        let va = vb
        let ga = gb
        let vb = vset
        let gb = gain
        * A pair closer than 5 mV gives a slope made mostly of the readings' own error.
        if abs(vb - va) >= 5m
          let slope = (gb - ga)/(vb - va)
        end
      end
      * Right after a code step the pair can still lean towards the previous code's line and
      * give a slope of the wrong sign (slow, 320 MHz, a step from 0.376 to 0.631 V), so that
      * pair is dropped and the first slope taken again. A line that truly does not shorten
      * never converges and fails below.
      if slope <= 0
        if newton > 2
          echo "error: matrix: the line does not shorten as VCTRL rises"
          quit 1
        end
        let slope = first_slope
        let va = vb
        let ga = gb
      end
      * Newton steps on the latest reading, with no bracket: a reading taken soon after
      * a step still leans towards the previous line and can put a bracket on the
      * wrong side of the answer.
      let vset = vb - gb/slope
      if vset < vmin
        let vset = vmin
      end
      if vset > vsupply
        let vset = vsupply
      end
      let lock = vset
      if newton < 2
        let lock = -1
      end
      if abs(estimate - target) > trusted
        let lock = -1
      end
      if lock < 0
        let wait = 0
        let edges = 2
      end
    end
    if lock > 0
      if lock < vlow & code < 7
        let code = code + 1
        let restart = 2
      else
        let stage = 3
        let running = 0
        let now = 0
        let wait = 3
        let edges = 1
        let tstep = period/final_steps
        let target = period
      end
    end
  end

  if stage = 0
    let mid_lines[trial] = line
    if bit >= 1
      if line < period
        let code = trial
      end
      let bit = bit/2
    end
    let trial = code + bit
    let wait = 0.25
    if bit < 1
      let trial = code
      if mid_lines[code] > 0
        let stage = 2
        let slope = first_slope
        let restart = 1
      end
    end
  end

  * Newton steps start from the code's own reading at vmid
  * after a code step the bias gets a period to follow the large VCTRL step first
  if restart > 0
    let wait = restart - 1
    let restart = 0
    let trial = code
    let vb = vmid
    let gb = target/mid_lines[code] - 1
    let va = vb
    let ga = gb
    let vset = vb - gb/slope
    if vset < vmin
      let vset = vmin
    end
    if vset > vsupply
      let vset = vsupply
    end
    let newton = 0
    let edges = 3
  end

  if measured >= 16
    if stage < 4
      echo "error: matrix: VCTRL search did not converge in 16 edge readings"
      quit 1
    end
  end
end

echo "code = $&code"
echo "vctrl_v = $&vset"
echo "search_edges = $&measured"
echo "search_end_ns = $&now"
wrdata matrix.txt v(vdd) i(vdd) v(ref_in) v(xmatrix.iclk0) v(xmatrix.iclk1) v(xmatrix.iclk2) v(xmatrix.iclk3) v(xmatrix.n0_1)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13)
+ v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26)
+ v(ph27) v(ph28) v(ph29) v(ph30) v(ph31) v(ph32)
.endc
.end
