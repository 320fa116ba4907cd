* Delay line tuning curves: line delay against VCTRL for every load code
.include top/matrix.spice

* A long period costs little, since the edges running down the line set the time step, and
* it lets the bias settle between edges. Every hop of eight taps stays well inside it.
.param period=20n
.param steps_per_cycle=50
.csparam period={period}
.csparam vsupply={vdd}
.csparam steps_per_cycle={steps_per_cycle}
* Keep reltol at its default: at 3e-3 the line read by successive edges scattered by 5 %
* at fast with a 200 ps step limit.
.options method=trap klu

* supplies
vsup vdd 0 {vdd}
vadc vdd_adc 0 {vdd}

* reference through its source impedance with 80 ps edges, resting high until 0.1 ns
vclk clk_src 0 pulse({vdd} 0 0.1n 80p 80p {period/2-80p} {period})
rclk clk_src clk 200

* control inputs, stepped by the sweep below
vctl vctrl 0 {vdd}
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
* supply. Each of the first three is the input stage of a kit buf_1, written out with its
* own second stage as a 2.5 fF load.
.subckt bufinput a vdd vss
xn y a vss vss sg13_lv_nmos w=0.55u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
cy y vss 2.5f
.ends bufinput

.subckt tapload tap vdd vdd_adc vss
xmux tap vdd vss bufinput
xsample tap vdd vss bufinput
xpfd tap vdd vss bufinput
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
save v(vctrl) v(c0) v(c1) v(c2) v(ph0) v(ph8) v(ph16) v(ph24) v(ph32)

* A vector made after the first tran would belong to that run's plot, so the sweep
* state lives in the const plot.
setplot const
compose fractions values 1.0 0.9 0.8 0.71 0.6 0.5 0.4 0.29 0.2
let points = length(fractions)
let half = vsupply/2
let tstep = period/steps_per_cycle
let tlimit = 1000*period
let code = 0
let point = 0
let index = 0
let fraction = 0
let vset = 0
let level0 = 0
let level1 = 0
let level2 = 0
let started = 0
let now = 0
let start = 0
let ready = 0
let stop_at = 0
let from = 0
let at = 0
let start0 = 0
let tap = 0
let hop = 0
let edge = 0
let lost = 0
let found = 0
let line = 0
let previous = 0
let rising = 0
let count = 0
let rises = 0

echo "code fraction start ready found" > tuning_points.txt

* One transient runs through every code and VCTRL point. VCTRL runs down for even codes and
* up for odd ones, so a code change never comes with a VCTRL step. The bias takes several
* nanoseconds to settle after a VCTRL step, so launch edges are followed one after another
* until two in a row agree within 1 %.
while code < 8
  let level0 = vsupply*(code - 2*floor(code/2))
  let level1 = vsupply*(floor(code/2) - 2*floor(code/4))
  let level2 = vsupply*floor(code/4)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2

  let point = 0
  while point < points
    let index = point
    if code - 2*floor(code/2) > 0.5
      let index = points - 1 - point
    end
    let fraction = fractions[index]
    let vset = fraction*vsupply
    alter vctl dc = $&vset
    let start = now

    * The line is clocked for three periods from rest and two after a code change before an
    * edge is counted, because the floating plates of the unused loads start with the wrong
    * charge. A VCTRL step waits half a period at least.
    let ready = now + period/2
    if point = 0
      let ready = now + 2*period
      if code = 0
        let ready = now + 3*period
      end
    end
    let stop_at = ready
    if started = 0
      stop when time > $&stop_at
      tran $&tstep $&tlimit 0 $&tstep
      let started = 1
    else
      delete all
      stop when time > $&stop_at
      resume
    end
    let now = time[length(time)-1]

    * follow each launch edge through taps 8, 16 and 24 to tap 32
    let from = ready
    let edge = 0
    let lost = 0
    while edge < 6
      let at = from
      let tap = 0
      while tap < 32.5
        let rising = v(ph$&tap) gt half
        let count = length(rising)
        let rises = mean((rising[1,count-1] gt rising[0,count-2])*(time[1,count-1] gt at))*(count-1)
        if rises > 0.5
          * a measure is made only where a rising edge is known to follow, since a failed
          * one would void the run
          let hop = -1
          meas tran hop when v(ph$&tap)=$&half rise=1 td=$&at > /dev/null
          if hop < 0
            echo "error: tuning: no crossing at tap $&tap after $&at s"
            quit 1
          end
          if hop - at > period
            let lost = 1
            break
          end
          if tap = 0
            let start0 = hop
          end
          let at = hop
          let tap = tap + 8
        else
          * a hop or a launch longer than a period loses the edge
          let now = time[length(time)-1]
          if now > at + period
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
      let previous = line
      let line = at - start0
      let edge = edge + 1
      if edge > 1
        if abs(line - previous) <= 0.01*line
          break
        end
      end
      let from = start0 + period/2
    end

    let found = 1 - lost
    echo "$&code $&fraction $&start $&ready $&found" >> tuning_points.txt
    echo "tuning point: code $&code, vctrl $&vset V, line $&line s, edges $&edge, lost $&lost"
    let point = point + 1
  end
  let code = code + 1
end

echo "tuning: sweep ended at $&now s"
wrdata tuning.txt v(vctrl) v(c0) v(c1) v(c2) v(ph0) v(ph8) v(ph16) v(ph24) v(ph32)
.endc
.end
