tune bench: coarse current settling after a start from zero, and the pole from vctrl to the tails
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../analog/bias.sp
.include ../analog/vi.sp
.include ../analog/bandbank.sp
.param vdd=1.2 vcc=2.5
.param t_ramp=100n

* supplies ramp from zero, reset is released when the ramp ends
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vcc vcc 0 dc {vcc} pwl(0 0 {t_ramp} {vcc})

* bypass follows vdd from power-up, its fall is set in the runs below
vbyp bypass 0 dc 0 pwl(0 0 {t_ramp} {vdd} 580n {vdd} 580.1n 0)

* bias, every pin left out on 40 kOhm
xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias
rring i_ring 0 40k
rdiv2 i_div2 0 40k
rdiv23a i_div23a 0 40k
rdiv23b i_div23b 0 40k
rdiv23c i_div23c 0 40k
rlvl i_lvl 0 40k
rpump i_pump 0 40k
rtcc i_tcc 0 40k
routbuf i_outbuf 0 40k
rretime i_retime 0 40k
rspare i_spare 0 40k

* vctrl at vmid, trim 8 and band 15 as the search starts, ac drive for the pole
vctrl vctrl 0 dc 0.6 ac 1
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vb b 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})

xvi vctrl i_vi t0 t1 t2 t3 bypass iu vdd vcc 0 vi
xbank iu b b b b tail1 tail2 tail3 tailr vdd vcc 0 bandbank

* stage tails held at the ring's common emitter level
vtail1 tail1 0 0.45
vtail2 tail2 0 0.45
vtail3 tail3 0 0.45
vtailr tailr 0 0.45

cw_vmid vmid 0 20f
cw_iu iu 0 10f
.option rshunt=1e10

.control
set num_threads=1
option method=trap

* final state, bypass low
op
set failed = 0
let rc = v(xvi.cs1)
let ru = i(vtail1)
set rc = "$&rc"
set ru = "$&ru"
let vdd_on = v(vdd)
set vdd_on = "$&vdd_on"

* start from zero, reset released when the ramp ends, bypass low and the trim search after the
* logic's counts, first the planned 48 and 64 reference cycles, then 88 and 104
set error_pct = ( )
set tail_pct = ( )
set settle_ns = ( )
foreach case 1 2
  if $case = 1
    set t_low = 580n
    set t_fall = 580.1n
    set t_search = 740n
  else
    set t_low = 980n
    set t_fall = 980.1n
    set t_search = 1140n
  end
  alter @vbyp[pwl] = [ 0 0 100n $vdd_on $t_low $vdd_on $t_fall 0 ]
  tran 1n 3u 0 2n
  let coarse = v(xvi.cs1)/$rc
  let tail = i(vtail1)/$ru
  let c_search = -1
  let u_search = -1
  meas tran c_search find coarse at=$t_search
  meas tran u_search find tail at=$t_search
  if c_search lt 0
    let nf = $failed + 1
    set failed = "$&nf"
  end
  if u_search lt 0
    let nf = $failed + 1
    set failed = "$&nf"
  end
  let c_err = 100*abs(c_search - 1)
  let u_err = 100*abs(u_search - 1)

  * last time the coarse current leaves 0.5% of its final value
  let t_hi = 0
  let t_lo = 0
  meas tran t_hi when coarse=1.005 cross=last
  meas tran t_lo when coarse=0.995 cross=last
  let settle = 1e9*max(t_hi, t_lo)
  let c_end = coarse[length(coarse) - 1]
  let c_end_err = 100*abs(c_end - 1)
  echo case $case bypass_low $t_low search $t_search coarse_error_pct $&c_err tail_error_pct $&u_err settle_ns $&settle end_error_pct $&c_end_err
  set error_pct = ( $error_pct $&c_err )
  set tail_pct = ( $tail_pct $&u_err )
  set settle_ns = ( $settle_ns $&settle )
  setplot const
end

* pole from vctrl to a stage tail at band 15 and band 0, bypass low
set poles = ( )
foreach code 1 0
  let vb_now = $code*$vdd_on
  alter vb dc = $&vb_now
  ac dec 20 100k 1g
  let h = i(vtail1)/i(vtail1)[0]
  let mag = abs(h)
  let ph = 180/pi*cph(h)
  let f45 = -1
  let f3 = -1
  meas ac f45 when ph=-45 fall=1
  meas ac f3 when mag=0.70711 fall=1
  let lag = -1
  meas ac lag find ph at=4.65e6
  if f45 lt 0
    let nf = $failed + 1
    set failed = "$&nf"
    let f45 = 0
  end
  let f45_mhz = f45/1e6
  let f3_mhz = f3/1e6
  let lag_deg = -lag
  let f_eq_mhz = 4.65/tan(lag_deg*pi/180)
  let band_no = 15*$code
  echo band $&band_no f45_mhz $&f45_mhz f3_mhz $&f3_mhz lag_deg_at_4p65mhz $&lag_deg single_pole_mhz $&f_eq_mhz
  set poles = ( $poles $&f45_mhz )
  setplot const
end
echo coarse_error_planned_pct = $error_pct[1]
echo tail_error_planned_pct = $tail_pct[1]
echo coarse_settle_planned_ns = $settle_ns[1]
echo coarse_error_pct = $error_pct[2]
echo tail_error_pct = $tail_pct[2]
echo coarse_settle_ns = $settle_ns[2]
echo pole_band15_mhz = $poles[1]
echo pole_band0_mhz = $poles[2]
echo measures_failed = $failed
.endc
.end
