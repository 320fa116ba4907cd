* Delay matrix range: line delay per load code at the VCTRL window edges, in one transient
.csparam vddc = {vdd}
.options method=trap klu
.options trtol=15
.include top/matrix.spice

* supplies and control
vsup vdd 0 {vdd}
vadc vdd_adc 0 {vdd}
vctl vctrl 0 {0.29*vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0

* reference through its source impedance with 80 ps edges, resting high; the control section
* sets every launch
vclk clk_src 0 pulse({vdd} 0 0.2n 80p 80p 1.22n 2.6n)
rclk clk_src clk 200

xbias vctrl vcn vcp ipump vdd 0 bias
* the pump's reference diode as the bias generator's load
xipump ipump ipump 0 0 sg13_lv_nmos w=16u l=10u ng=8
xmatrix clk vcn vcp c0 c1 c2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32
+ vdd 0 matrix

* Tap load set: the mux, sampler and PFD inputs and the ADC switch driver on its own
* supply. The three kit buf_1 inputs are one input stage of three times the width, with
* their second stages as 7.5 fF, which moved no line of the matrix bench by 0.01 ps.
.subckt bufinputs a vdd vss
xn y a vss vss sg13_lv_nmos w=1.65u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2.52u l=0.13u
cy y vss 7.5f
.ends bufinputs

.subckt tapload tap vdd vdd_adc vss
xinputs tap vdd vss bufinputs
xadc drive tap vdd_adc vss sg13g2_inv_4
cadc drive vss 100f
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

* rest state with the reference high, without which the operating point falls back to gmin
* stepping (6 s instead of 2 s)
.nodeset v(xmatrix.xcol0.m0)={vdd} v(xmatrix.n0_0)=0
.nodeset v(xmatrix.xcol0.m1)={vdd} v(xmatrix.n1_0)=0
.nodeset v(xmatrix.xcol0.m2)={vdd} v(xmatrix.n2_0)=0
.nodeset v(xmatrix.xcol0.m3)={vdd} v(xmatrix.n3_0)=0
.nodeset v(xmatrix.xcol1.m0)={vdd} v(xmatrix.n0_1)=0
.nodeset v(xmatrix.xcol1.m1)={vdd} v(xmatrix.n1_1)=0
.nodeset v(xmatrix.xcol1.m2)={vdd} v(xmatrix.n2_1)=0
.nodeset v(xmatrix.xcol1.m3)={vdd} v(xmatrix.n3_1)=0
.nodeset v(xmatrix.xcol2.m0)={vdd} v(xmatrix.n0_2)=0
.nodeset v(xmatrix.xcol2.m1)={vdd} v(xmatrix.n1_2)=0
.nodeset v(xmatrix.xcol2.m2)={vdd} v(xmatrix.n2_2)=0
.nodeset v(xmatrix.xcol2.m3)={vdd} v(xmatrix.n3_2)=0
.nodeset v(xmatrix.xcol3.m0)={vdd} v(xmatrix.n0_3)=0
.nodeset v(xmatrix.xcol3.m1)={vdd} v(xmatrix.n1_3)=0
.nodeset v(xmatrix.xcol3.m2)={vdd} v(xmatrix.n2_3)=0
.nodeset v(xmatrix.xcol3.m3)={vdd} v(xmatrix.n3_3)=0
.nodeset v(xmatrix.xcol4.m0)={vdd} v(xmatrix.n0_4)=0
.nodeset v(xmatrix.xcol4.m1)={vdd} v(xmatrix.n1_4)=0
.nodeset v(xmatrix.xcol4.m2)={vdd} v(xmatrix.n2_4)=0
.nodeset v(xmatrix.xcol4.m3)={vdd} v(xmatrix.n3_4)=0
.nodeset v(xmatrix.xcol5.m0)={vdd} v(xmatrix.n0_5)=0
.nodeset v(xmatrix.xcol5.m1)={vdd} v(xmatrix.n1_5)=0
.nodeset v(xmatrix.xcol5.m2)={vdd} v(xmatrix.n2_5)=0
.nodeset v(xmatrix.xcol5.m3)={vdd} v(xmatrix.n3_5)=0
.nodeset v(xmatrix.xcol6.m0)={vdd} v(xmatrix.n0_6)=0
.nodeset v(xmatrix.xcol6.m1)={vdd} v(xmatrix.n1_6)=0
.nodeset v(xmatrix.xcol6.m2)={vdd} v(xmatrix.n2_6)=0
.nodeset v(xmatrix.xcol6.m3)={vdd} v(xmatrix.n3_6)=0
.nodeset v(xmatrix.xcol7.m0)={vdd} v(xmatrix.n0_7)=0
.nodeset v(xmatrix.xcol7.m1)={vdd} v(xmatrix.n1_7)=0
.nodeset v(xmatrix.xcol7.m2)={vdd} v(xmatrix.n2_7)=0
.nodeset v(xmatrix.xcol7.m3)={vdd} v(xmatrix.n3_7)=0
.nodeset v(xmatrix.xcol8.m0)={vdd} v(xmatrix.n0_8)=0
.nodeset v(xmatrix.xcol8.m1)={vdd} v(xmatrix.n1_8)=0
.nodeset v(xmatrix.xcol8.m2)={vdd} v(xmatrix.n2_8)=0
.nodeset v(xmatrix.xcol8.m3)={vdd} v(xmatrix.n3_8)=0
.nodeset v(xmatrix.xcol9.m0)={vdd} v(xmatrix.n0_9)=0
.nodeset v(xmatrix.xcol9.m1)={vdd} v(xmatrix.n1_9)=0
.nodeset v(xmatrix.xcol9.m2)={vdd} v(xmatrix.n2_9)=0
.nodeset v(xmatrix.xcol9.m3)={vdd} v(xmatrix.n3_9)=0
.nodeset v(xmatrix.xcol10.m0)={vdd} v(xmatrix.n0_10)=0
.nodeset v(xmatrix.xcol10.m1)={vdd} v(xmatrix.n1_10)=0
.nodeset v(xmatrix.xcol10.m2)={vdd} v(xmatrix.n2_10)=0
.nodeset v(xmatrix.xcol10.m3)={vdd} v(xmatrix.n3_10)=0
.nodeset v(xmatrix.iclk0)=0 v(xmatrix.iclk1)=0 v(xmatrix.iclk2)=0 v(xmatrix.iclk3)=0
.nodeset v(xmatrix.xlaunch.e)=0 v(xmatrix.xlaunch.early)={vdd} v(xmatrix.xlaunch.r)=0 v(xmatrix.xlaunch.late)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(ph0) v(ph8) v(ph16) v(ph24) v(ph32) v(vctrl) v(c0) v(c1) v(c2)

* Every vector that outlives the first stop is made here, in the const plot, because a let
* after the tran starts would put it in that run's plot.
*
* One transient reads the 16 points: every code at 0.29 VDD from the operating point, then,
* after a 15 ns rest at 0.71 VDD, every code again. The bias takes about 30 ns to follow a VCTRL
* step down and 10 ns to follow a step up, so the bottom of the window goes first. Each side
* starts from rest and clocks the line for three periods before an edge is counted. Codes are
* changed while the line runs, in the order 0, 1, 3, 7, 2, 6, 4, 5. The first edge after a
* code change is within 0.2 % of the later ones, except where a load is switched off: its
* floating plate starts at ground and the first edge runs 1 to 3.5 % long, so the second edge
* is read there. This order switches a load off twice a side, against three times counting up.
setplot const
let half = vddc/2
* The truncation error holds the step near 50 ps while edges run, and a 40 ps limit gave the
* same lines within 0.07 % (tt), so the limit only sets the step through the rest.
let tstep = 80e-12
let tlimit = 2e-6
let rest = 15e-9
let aim = 1.04
let needed = 1
let lines = vector(16)*0
compose order values 0 1 3 7 2 6 4 5
let previous = 0
let bit = 0
let off = 0
let point = 0
let code = 0
let fraction = 0.29
let per = 5e-9
let guess = per/aim
let gnew = 0
let pnext = 0
let pcur = per
let low = per/2 - 80e-12
let tprev = -1
let tlast = -1
let tnext = 0.2e-9
let scheduled = 1
let hold = 0
let fired = 0
let fresh = 0
let final = 0
let rested = 0
let changed = 0
let bound = per
let tap = 0
let at = 0
let t0 = 0
let line = 0
let gap = 0
let before = 0
let launch = 0
let since = 0
let edges = 0
let lost = 0
let now = 0
let started = 0
let stop_at = 0
let quiet = 1
let probe = 0
let probing = 0
let rising = 0
let count = 0
let later = 0
let rises = 0
let hop = 0
let ok = 0
let next = 0
let level0 = 0
let level1 = 0
let level2 = 0
let vset = 0

echo "point code fraction launch line gap" > range_points.txt
alter @vclk[pulse] = [ $&vddc 0 $&tnext 80e-12 80e-12 $&low $&pcur ]

while point < 16
  * next stop
  let stop_at = tnext + 0.75*pcur
  if scheduled = 0
    let stop_at = tlast + 0.75*pcur
  end
  if tap > 0
    if at + bound < stop_at
      let stop_at = at + bound
    end
  end
  let quiet = 1
  if started = 1
    let probe = v(ph$&tap)
    if probe[length(probe)-1] > half
      let quiet = 0
      if now + bound/8 < stop_at
        let stop_at = now + bound/8
      end
    end
  end
  if started = 0
    stop when time > $&stop_at
    stop when v(ph0) > $&half
    tran $&tstep $&tlimit 0 $&tstep
    let started = 1
  else
    delete all
    stop when time > $&stop_at
    if quiet = 1
      stop when v(ph$&tap) > $&half
    end
    resume
  end
  let now = time[length(time)-1]
  if now >= tlimit - tstep
    echo "error: range: the run reached $&tlimit s at point $&point"
    quit 1
  end

  * launches that fired
  while tnext <= now
    let tprev = tlast
    let tlast = tnext
    let tnext = tlast + pcur
    let scheduled = 0
    let fired = fired + 1
    let fresh = fresh + 1
  end

  * Schedule the next launch while the reference is high. The next point's period is set
  * before this point's edge has reached tap 32, because the next launch leaves first, so it
  * comes from the lines expected. A shorter line waits for the last edge to leave.
  if scheduled = 0
    if now >= tlast + 0.75*pcur - 1e-12
      let final = 0
      if fired >= 4 & fresh >= needed & tlast - tprev >= 0.97*guess & tlast - tprev <= 1.15*guess
        let final = 1
      end
      let pnext = per
      let hold = 0
      if final = 1
        let lines[point] = guess
        let next = point + 1
        if next = 1
          let gnew = 1.12*lines[0]
        end
        if next > 1.5 & next < 7.5
          let gnew = lines[next-1] + (order[next] - order[next-1])*(lines[next-1] - lines[next-2])/(order[next-1] - order[next-2])
        end
        if next = 8
          let gnew = lines[0]/1.8
        end
        if next > 8.5
          let gnew = lines[next-1]*lines[next-8]/lines[next-9]
        end
        let pnext = aim*gnew
        if next = 8
          let hold = 1
        end
      end
      let tnext = tlast + pnext
      if final = 1 & pnext < aim*guess
        let tnext = tlast + aim*guess
      end
      if hold = 1
        let tnext = tlast + pcur + rest
      end
      if tnext < now + 50e-12
        let tnext = now + 50e-12
      end
      let pcur = pnext
      let low = pcur/2 - 80e-12
      alter @vclk[pulse] = [ $&vddc 0 $&tnext 80e-12 80e-12 $&low $&pcur ]
      let scheduled = 1
    end
  end

  * Follow the traced launch edge through taps 8, 16 and 24 to tap 32, each hop within one
  * period, so a swallowed pulse is never paired with the next launch.
  let probing = 1
  while probing = 1
    let rising = v(ph$&tap) gt half
    let count = length(rising)
    let later = time[0,count-2] gt at
    let rises = mean((rising[1,count-1] gt rising[0,count-2])*later)*(count-1)
    if rises > 0.5
      * a measure is made only where a rising edge is known to follow, since a failed one
      * would keep its old value
      let hop = -1
      meas tran hop when v(ph$&tap)=$&half rise=1 td=$&at > /dev/null
      if tap > 0 & hop - at > bound
        let probing = 2
      else
        if tap = 0
          let t0 = hop
        end
        let at = hop
        let tap = tap + 8
        if tap > 32.5
          let probing = 3
        end
      end
    else
      if tap > 0 & now > at + bound
        let probing = 2
      else
        let probing = 0
      end
    end
  end

  * A pulse lost in the first three periods from rest is part of the preconditioning. Later,
  * the line is clocked from rest again with a period 1.6 times as long, three times at most,
  * because at -40 C the line at the bottom of the window is over twice as long as at the top.
  if probing = 2
    echo "range: point $&point code $&code lost its edge at tap $&tap, period $&per s"
    let rising = v(ph0) gt half
    let count = length(rising)
    let later = (time[0,count-2] gt rested)*(time[1,count-1] lt at)
    let since = mean((rising[1,count-1] gt rising[0,count-2])*later)*(count-1)
  end
  if probing = 2 & since < 3.5
    let tap = 0
    let at = now
    let bound = pcur
  end
  if probing = 2 & since > 3.5
    let lost = lost + 1
    if lost > 2.5
      echo "error: range: point $&point lost its edge three times"
      quit 1
    end
    let per = 1.6*per
    let guess = per/aim
    let rested = now
    let fired = 0
    let tap = 0
    let at = now
    let bound = per
  end

  * A traced edge counts once the line has run three periods since rest and the needed edges
  * since the code change, and the reference period before it is 1 to 1.15 lines.
  if probing = 3
    let line = at - t0
    let rising = v(clk) lt half
    let count = length(rising)
    let later = time[1,count-1] lt t0
    let rises = floor(mean((rising[1,count-1] gt rising[0,count-2])*later)*(count-1) + 0.5)
    let gap = 0
    if rises > 1.5
      let launch = -1
      let before = -1
      meas tran launch when v(clk)=$&half fall=$&rises > /dev/null
      let rises = rises - 1
      meas tran before when v(clk)=$&half fall=$&rises > /dev/null
      let gap = launch - before
    end
    if gap > 2*line
      let rested = launch - 1e-13
    end
    let rising = v(ph0) gt half
    let later = (time[0,count-2] gt rested)*(time[1,count-1] lt t0 - 1e-13)
    let since = mean((rising[1,count-1] gt rising[0,count-2])*later)*(count-1)
    let later = (time[1,count-1] gt changed)*(time[0,count-2] lt t0 + 1e-13)
    let edges = mean((rising[1,count-1] gt rising[0,count-2])*later)*(count-1)
    let guess = line
    let ok = 0
    if since > 2.5 & edges > needed - 0.5 & gap >= line & gap <= 1.15*line
      let ok = 1
    end
    echo "range edge: point $&point code $&code launch $&t0 line $&line gap $&gap since $&since edges $&edges ok $&ok"
    if ok = 1
      let lines[point] = line
      echo "$&point $&code $&fraction $&t0 $&line $&gap" >> range_points.txt
      let point = point + 1
      if point < 16
        let previous = code
        let code = order[point - 8*floor(point/8)]
        let level0 = vddc*(code - 2*floor(code/2))
        let level1 = vddc*(floor(code/2) - 2*floor(code/4))
        let level2 = vddc*floor(code/4)
        alter vc0 dc = $&level0
        alter vc1 dc = $&level1
        alter vc2 dc = $&level2
        if point = 8
          let fraction = 0.71
          let vset = fraction*vddc
          alter vctl dc = $&vset
          let rested = now
          let fired = 0
        end
        let changed = now
        let fresh = 0
        if tlast > t0
          let fresh = 1
        end
        let lost = 0
        let needed = 1
        let off = 0
        let bit = 1
        while bit < 4.5
          if floor(previous/bit) - 2*floor(previous/(2*bit)) > floor(code/bit) - 2*floor(code/(2*bit))
            let off = 1
          end
          let bit = 2*bit
        end
        if off = 1
          let needed = 2
        end
        if point = 8
          let needed = 1
        end
        let next = point
        if next = 1
          let gnew = 1.12*lines[0]
        end
        if next > 1.5 & next < 7.5
          let gnew = lines[next-1] + (order[next] - order[next-1])*(lines[next-1] - lines[next-2])/(order[next-1] - order[next-2])
        end
        if next = 8
          let gnew = lines[0]/1.8
        end
        if next > 8.5
          let gnew = lines[next-1]*lines[next-8]/lines[next-9]
        end
        let guess = gnew
        let per = aim*gnew
      end
    else
      let per = aim*line
    end
    let tap = 0
    let at = t0 + bound/2
    let bound = pcur
  end
end

echo "range: sweep ended at $&now s"
wrdata range.txt v(clk) v(ph0) v(ph8) v(ph16) v(ph24) v(ph32) v(vctrl) v(c0) v(c1) v(c2)
.endc
.end
