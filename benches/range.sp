* Delay matrix range: line delay per load code at the VCTRL window edges
.csparam vddc = {vdd}
.option reltol=3e-3 method=trap klu
.include top/matrix.spice

* supplies and control
vsup vdd 0 {vdd}
vadc vdd_adc 0 {vdd}
vctl vctrl 0 {0.71*vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0

* reference through its source impedance with 80 ps edges, resting high; its period is set by
* the control section for every point
vclk clk_src 0 pulse({vdd} 0 0.2n 80p 80p 1.22n 2.6n)
rclk clk_src clk 200

xbias vctrl vcn vcp vdd 0 bias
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

* rest state with the reference high, without which every operating point falls back to
* gmin stepping (6 s instead of 2 s)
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
set wr_singlescale
set wr_vecnames
let half = vddc / 2

* Every vector that outlives a tran is made here, in the const plot, because a let after
* the first tran would put it in that run's plot, where the next run can't see it.
let hi_prev = 0
let hi_prev2 = 0
let hi_line = 0
let line = 0
let ratio = 1.6
let per = 0
let low = 0
let counted = 0
let tstop = 0
let vc = 0
let runs = 0
let found = 0
let at = 0
let hop = 0
let start0 = 0
let tap = 0
let b0 = 0
let b1 = 0
let b2 = 0
let edge = 0
let code = 0
let tstep = 0
save v(ph0) v(ph8) v(ph16) v(ph24) v(ph32)

* The reference clocks the line for three periods before an edge is counted, because the first
* launch edge out of rest runs slow while it charges the floating plates of the unused loads,
* and its pulse can die on the way down the line. The first tap-0 edge after that is followed
* through taps 8, 16 and 24 to tap 32, each hop within one period, so a swallowed pulse is never
* paired with the next launch.
*
* Periods are guessed from the codes before, leaning long, and a point is run again, 3 %
* above its own line, if its period was shorter than the line or 15 % longer. A period 15 %
* longer than the line lengthened it by 0.4 % at slow. A point whose edge was not traced
* runs again with a period 1.6 times as long, three runs at most, because at -40 C the line
* at the bottom of the window is over twice as long as at the top. The post script measures
* the line again from the written taps.
while code < 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  alter vc0 dc = b0 * vddc
  alter vc1 dc = b1 * vddc
  alter vc2 dc = b2 * vddc

  let edge = 0
  while edge < 2
    if edge = 0
      let vc = 0.71 * vddc
      if code = 0
        let per = 2.6e-9
      else
        if code = 1
          let per = 1.3 * hi_prev
        else
          let per = 1.03 * (2 * hi_prev - hi_prev2)
        end
      end
    else
      let vc = 0.29 * vddc
      let per = 1.02 * ratio * hi_line
    end
    alter vctl dc = vc

    let runs = 0
    let found = 0
    while runs < 3
      let low = per / 2 - 80e-12
      alter @vclk[pulse] = [ $&vddc 0 0.2e-9 80e-12 80e-12 $&low $&per ]
      let counted = 0.2e-9 + 3 * per
      let tstop = counted + 1.6 * per
      let tstep = per / 50
      tran $&tstep $&tstop
      let runs = runs + 1
      let found = 0
      * a measure is made only where a rising edge is known to follow, since a failed one
      * would void the run
      let start0 = -1
      let at = counted
      let tap = 0
      while tap < 32.5
        let rising = v(ph$&tap) gt half
        let points = length(rising)
        let later = time[0,points-2] gt at
        let rises = mean((rising[1,points-1] gt rising[0,points-2])*later)*(points-1)
        if rises < 0.5
          let at = -1
          break
        end
        let hop = -1
        meas tran hop when v(ph$&tap)=$&half rise=1 td=$&at > /dev/null
        if tap = 0
          let start0 = hop
        else
          if hop - at > per
            let at = -1
            break
          end
        end
        let at = hop
        let tap = tap + 8
      end
      if at > 0
        let found = 1
        let line = at - start0
        if per >= line & per < 1.15 * line
          break
        end
        let per = 1.03 * line
      else
        let per = 1.6 * per
      end
    end

    * a point whose edge was not traced writes no file, and the post script fails on it
    set c = $&code
    if found = 1
      if edge = 0
        let hi_line = line
        wrdata range_c{$c}_hi.txt v(ph0) v(ph8) v(ph16) v(ph24) v(ph32)
      else
        let ratio = line / hi_line
        wrdata range_c{$c}_lo.txt v(ph0) v(ph8) v(ph16) v(ph24) v(ph32)
      end
    end
    echo range point code $&code edge $&edge runs $&runs line $&line period $&per
    let edge = edge + 1
  end
  let hi_prev2 = hi_prev
  let hi_prev = hi_line
  let code = code + 1
end
.endc
.end
