divider chain at up to 3 GHz: ratio, div2 speed, power, hbt stress, cmos edges
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../analog/div2.sp
.include ../analog/div23.sp
.include ../analog/lvlshift.sp
.include ../analog/divchain.sp
.param vdd=1.2 vcc=2.5

.param fin=3e9 b0=1 b1=1 b2=1
.param tedge={0.15/fin}

* supplies ramp up from zero, which keeps the operating point trivial
* bias copies and kit cells have their own sources, so vcc and vdd carry the dividers alone
vcc vcc 0 pwl(0 0 1n {vcc})
vdd vdd 0 pwl(0 0 1n {vdd})
vbias vbias 0 pwl(0 0 1n {vcc})
vlogic vlogic 0 pwl(0 0 1n {vdd})

* i_ref copies
ib1 vbias i_div2 pwl(0 0 1n 20u)
ib2 vbias i_div23a pwl(0 0 1n 20u)
ib3 vbias i_div23b pwl(0 0 1n 20u)
ib4 vbias i_div23c pwl(0 0 1n 20u)
ib5 vbias i_lvl pwl(0 0 1n 20u)

* divide code from kit buffers
vb0 c0 0 pwl(0 0 1n {vdd*b0})
vb1 c1 0 pwl(0 0 1n {vdd*b1})
vb2 c2 0 pwl(0 0 1n {vdd*b2})
xcode0 p0 c0 vlogic 0 sg13g2_buf_1
xcode1 p1 c1 vlogic 0 sg13g2_buf_1
xcode2 p2 c2 vlogic 0 sg13g2_buf_1

* ring output, 300 mV below vcc through 100 ohm
vringp ring_p vcc pulse(0 -0.3 1.5n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vringn ring_n vcc pulse(-0.3 0 1.5n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rringp ring_p osc_p 100
rringn ring_n osc_n 100

xdut osc_p osc_n p0 p1 p2 div i_div2 i_div23a i_div23b i_div23c i_lvl vdd vcc 0 divchain

* pfd clock pin and logic input
xload1 load1 div vlogic 0 sg13g2_buf_1
xload2 load2 div vlogic 0 sg13g2_buf_1

.control
set num_threads=1
option method=trap
define vmax2(x,y) (x+y+abs(x-y))/2

* collector and emitter of every npn13G2, then of the npn13G2v pair in the level shift
set pairs = ( vcc xdut.xhalf.ck_p vcc xdut.xhalf.ck_n xdut.xhalf.m_n xdut.xhalf.mt xdut.xhalf.m_p xdut.xhalf.mt )
set pairs = ( $pairs xdut.xhalf.m_n xdut.xhalf.mh xdut.xhalf.m_p xdut.xhalf.mh xdut.xhalf.mt xdut.xhalf.mtail xdut.xhalf.mh xdut.xhalf.mtail )
set pairs = ( $pairs xdut.c1_n xdut.xhalf.st xdut.c1_p xdut.xhalf.st xdut.c1_n xdut.xhalf.sh xdut.c1_p xdut.xhalf.sh )
set pairs = ( $pairs xdut.xhalf.st xdut.xhalf.stail xdut.xhalf.sh xdut.xhalf.stail )
set pairs = ( $pairs vcc xdut.xcell1.ck_p vcc xdut.xcell1.ck_n xdut.xcell1.q1_p xdut.xcell1.t1 xdut.xcell1.q1_n xdut.xcell1.t1 )
set pairs = ( $pairs xdut.xcell1.q1_n xdut.xcell1.h1 xdut.xcell1.q1_p xdut.xcell1.h1 xdut.xcell1.t1 xdut.xcell1.tail1 xdut.xcell1.h1 xdut.xcell1.tail1 )
set pairs = ( $pairs xdut.c2_n xdut.xcell1.t2 xdut.c2_p xdut.xcell1.t2 xdut.c2_n xdut.xcell1.h2 xdut.c2_p xdut.xcell1.h2 )
set pairs = ( $pairs xdut.xcell1.t2 xdut.xcell1.tail2 xdut.xcell1.h2 xdut.xcell1.tail2 xdut.m1_p xdut.xcell1.t3 xdut.m1_n xdut.xcell1.t3 )
set pairs = ( $pairs xdut.m1_n xdut.xcell1.h3 xdut.m1_p xdut.xcell1.h3 xdut.xcell1.t3 xdut.xcell1.tail3 xdut.xcell1.h3 xdut.xcell1.tail3 )
set pairs = ( $pairs xdut.xcell1.q4_p xdut.xcell1.t4 xdut.xcell1.q4_n xdut.xcell1.t4 xdut.xcell1.q4_n xdut.xcell1.h4 xdut.xcell1.q4_p xdut.xcell1.h4 )
set pairs = ( $pairs xdut.xcell1.t4 xdut.xcell1.tail4 xdut.xcell1.h4 xdut.xcell1.tail4 )
set pairs = ( $pairs vcc xdut.xcell2.ck_p vcc xdut.xcell2.ck_n xdut.xcell2.q1_p xdut.xcell2.t1 xdut.xcell2.q1_n xdut.xcell2.t1 )
set pairs = ( $pairs xdut.xcell2.q1_n xdut.xcell2.h1 xdut.xcell2.q1_p xdut.xcell2.h1 xdut.xcell2.t1 xdut.xcell2.tail1 xdut.xcell2.h1 xdut.xcell2.tail1 )
set pairs = ( $pairs xdut.c3_n xdut.xcell2.t2 xdut.c3_p xdut.xcell2.t2 xdut.c3_n xdut.xcell2.h2 xdut.c3_p xdut.xcell2.h2 )
set pairs = ( $pairs xdut.xcell2.t2 xdut.xcell2.tail2 xdut.xcell2.h2 xdut.xcell2.tail2 xdut.m2_p xdut.xcell2.t3 xdut.m2_n xdut.xcell2.t3 )
set pairs = ( $pairs xdut.m2_n xdut.xcell2.h3 xdut.m2_p xdut.xcell2.h3 xdut.xcell2.t3 xdut.xcell2.tail3 xdut.xcell2.h3 xdut.xcell2.tail3 )
set pairs = ( $pairs xdut.xcell2.q4_p xdut.xcell2.t4 xdut.xcell2.q4_n xdut.xcell2.t4 xdut.xcell2.q4_n xdut.xcell2.h4 xdut.xcell2.q4_p xdut.xcell2.h4 )
set pairs = ( $pairs xdut.xcell2.t4 xdut.xcell2.tail4 xdut.xcell2.h4 xdut.xcell2.tail4 )
set pairs = ( $pairs vcc xdut.xcell3.ck_p vcc xdut.xcell3.ck_n xdut.xcell3.q1_p xdut.xcell3.t1 xdut.xcell3.q1_n xdut.xcell3.t1 )
set pairs = ( $pairs xdut.xcell3.q1_n xdut.xcell3.h1 xdut.xcell3.q1_p xdut.xcell3.h1 xdut.xcell3.t1 xdut.xcell3.tail1 xdut.xcell3.h1 xdut.xcell3.tail1 )
set pairs = ( $pairs xdut.c4_n xdut.xcell3.t2 xdut.c4_p xdut.xcell3.t2 xdut.c4_n xdut.xcell3.h2 xdut.c4_p xdut.xcell3.h2 )
set pairs = ( $pairs xdut.xcell3.t2 xdut.xcell3.tail2 xdut.xcell3.h2 xdut.xcell3.tail2 xdut.m3_p xdut.xcell3.t3 xdut.m3_n xdut.xcell3.t3 )
set pairs = ( $pairs xdut.m3_n xdut.xcell3.h3 xdut.m3_p xdut.xcell3.h3 xdut.xcell3.t3 xdut.xcell3.tail3 xdut.xcell3.h3 xdut.xcell3.tail3 )
set pairs = ( $pairs xdut.xcell3.q4_p xdut.xcell3.t4 xdut.xcell3.q4_n xdut.xcell3.t4 xdut.xcell3.q4_n xdut.xcell3.h4 xdut.xcell3.q4_p xdut.xcell3.h4 )
set pairs = ( $pairs xdut.xcell3.t4 xdut.xcell3.tail4 xdut.xcell3.h4 xdut.xcell3.tail4 )
set pairs = ( $pairs vcc xdut.xshift.g_p vcc xdut.xshift.g_n )
set vpairs = ( xdut.xshift.d_p xdut.xshift.e xdut.xshift.d_n xdut.xshift.e )

* scalars live in variables, because every tran starts a new plot
set hbt = 0
set hbtv = 0
set fail = 0

* ratio at N = 30, 16 and 22
set names = ( n30 n16 n22 )
set code2 = ( 1 0 0 )
set code1 = ( 1 0 1 )
set code0 = ( 1 0 1 )
set ratios = ( 30 16 22 )
foreach run 1 2 3
  let n = $ratios[$run]
  let tstop = 2.5e-9 + 4.2*n/3e9
  alterparam fin=3e9
  alterparam b2=$code2[$run]
  alterparam b1=$code1[$run]
  alterparam b0=$code0[$run]
  reset
  tran 1p $&tstop 0 5p
  let hbt = $hbt
  let fail = $fail

  let r1 = -1
  let r2 = -1
  let r3 = -1
  meas tran r1 when v(div)=0.6 rise=2 td=2n
  meas tran r2 when v(div)=0.6 rise=3 td=2n
  meas tran r3 when v(div)=0.6 rise=4 td=2n
  let ratio = 0
  if r1 > 0 & r2 > 0 & r3 > 0
    let first = (r2 - r1)*3e9
    let second = (r3 - r2)*3e9
    if abs(first - second) < 0.05
      let ratio = (r3 - r1)*1.5e9
    else
      echo error: unequal output periods $&first and $&second
      let fail = fail + 1
    end
  else
    echo error: fewer than four output edges
    let fail = fail + 1
  end
  echo div_ratio_$names[$run] = $&ratio

  if $run = 1
    let pdiv = -v(vcc)*vcc#branch - v(vdd)*vdd#branch
    let power = 0
    meas tran power avg pdiv from=$&r1 to=$&r3
    let div_power_mw = power*1e3
    echo div_power_mw = $&div_power_mw

    let rise = 0
    let fall = 0
    let high = 0
    let t0 = r2 - 200e-12
    meas tran rise trig v(div) val=0.12 rise=1 td=$&t0 targ v(div) val=1.08 rise=1 td=$&t0
    meas tran fall trig v(div) val=1.08 fall=1 td=$&r2 targ v(div) val=0.12 fall=1 td=$&r2
    meas tran high trig v(div) val=0.6 rise=1 td=$&t0 targ v(div) val=0.6 fall=1 td=$&r2
    let div_rise_ps = rise*1e12
    let div_fall_ps = fall*1e12
    let div_high_ps = high*1e12
    echo div_rise_ps = $&div_rise_ps
    echo div_fall_ps = $&div_fall_ps
    echo div_high_ps = $&div_high_ps

    * trace the edge back: level shift, first cell, div2, oscillator
    let tmod = -1
    let tclk = -1
    let tosc = -1
    let t0 = r2 - 2e-9
    meas tran tmod when v(xdut.m1_p)=v(xdut.m1_n) rise=1 td=$&t0
    let t0 = tmod - 300e-12
    meas tran tclk when v(xdut.c1_p)=v(xdut.c1_n) fall=1 td=$&t0
    let t0 = tclk - 250e-12
    meas tran tosc when v(osc_p)=v(osc_n) rise=1 td=$&t0
    let div_delay_ps = (r2 - tosc)*1e12
    echo div_delay_ps = $&div_delay_ps

    if power <= 0 | rise <= 0 | fall <= 0 | high <= 0 | tmod < 0 | tclk < 0 | tosc < 0
      echo error: a measurement at N = 30 did not run
      let fail = fail + 1
    end
  end

  let k = 1
  while k < $#pairs
    let k2 = k + 1
    let hbt = vmax2(hbt, vecmax(v($pairs[$&k]) - v($pairs[$&k2])))
    let k = k + 2
  end
  let hbtv = vmax2($hbtv, vecmax(v($vpairs[1]) - v($vpairs[2])))
  let hbtv = vmax2(hbtv, vecmax(v($vpairs[3]) - v($vpairs[4])))
  set hbt = "$&hbt"
  set hbtv = "$&hbtv"
  set fail = "$&fail"
end

* div2 speed, short runs up the frequency until it stops dividing
alterparam b2=1
alterparam b1=1
alterparam b0=1
set fmax = 0
set going = 1
foreach f 4e9 8e9 12e9 16e9 20e9 24e9 28e9
  if $going = 1
    let tstop = 3e-9 + 12/$f
    let tmax = 0.04/$f
    alterparam fin=$f
    reset
    tran 1p $&tstop 0 $&tmax
    let hbt = $hbt
    let e1 = -1
    let e5 = -1
    meas tran e1 when v(xdut.c1_p)=v(xdut.c1_n) rise=1 td=2.5n
    meas tran e5 when v(xdut.c1_p)=v(xdut.c1_n) rise=5 td=2.5n
    let half = (e5 - e1)*$f/4
    if e1 > 0 & e5 > 0 & abs(half - 2) < 0.02
      set fmax = $f
    else
      set going = 0
    end
    let k = 1
    while k < $#pairs
      let k2 = k + 1
      let hbt = vmax2(hbt, vecmax(v($pairs[$&k]) - v($pairs[$&k2])))
      let k = k + 2
    end
    let hbtv = vmax2($hbtv, vecmax(v($vpairs[1]) - v($vpairs[2])))
    let hbtv = vmax2(hbtv, vecmax(v($vpairs[3]) - v($vpairs[4])))
    set hbt = "$&hbt"
    set hbtv = "$&hbtv"
  end
end
let div_fmax_ghz = $fmax/1e9
echo div_fmax_ghz = $&div_fmax_ghz
echo hbt_vce_max_v = $hbt
echo hbtv_vce_max_v = $hbtv
if $fail > 0
  echo error: $fail ratio runs failed
end
.endc
.end
