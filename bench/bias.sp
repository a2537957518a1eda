bias block: reference current, vmid, start-up, compliance and power
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../analog/bias.sp
.param vdd=1.2 vcc=2.5

* supplies ramp from zero in 100 ns
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vcc vcc 0 dc {vcc} pwl(0 0 100n {vcc})

* measured pins held at 0.6 v
vvi i_vi 0 0.6
vpump i_pump 0 0.6
vspare i_spare 0 0.6

* receiver diodes on the other pins
xnring i_ring i_ring 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndiv2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndiva i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndivb i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndivc i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlvl i_lvl i_lvl 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xntcc i_tcc i_tcc 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnout i_outbuf i_outbuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnret i_retime i_retime 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vmid load: gates and the wire to the filter
cvmid vmid 0 2p
itest 0 vmid dc 0

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare vdd vcc 0 bias

* rppd of the same width, for i_ref times r
xrmatch rmatch 0 0 rppd w=1u l=194.2u
vrmatch rmatch 0 1

.control
set num_threads=1
option method=trap

* operating point at the deck temperature
op
let iref = 1e6*i(vvi)
let power = -1e3*(i(vdd)*v(vdd) + i(vcc)*v(vcc))
let pump = 1e6*i(vpump)
let vce = vecmax(v(xbias.node_a))
let vce = vecmax(vce + (v(xbias.node_c) - vce)*(v(xbias.node_c) gt vce))
let vce = vecmax(vce + (v(xbias.sense) - vce)*(v(xbias.sense) gt vce))
set iref = "$&iref"
set vmid = "$&v(vmid)"
set vce_max = "$&vce"
echo iref_ua = $iref
echo vmid_v = $vmid
echo power_mw = $&power
echo pump_pin_ua = $&pump
set vtop = "$&v(vcc)"

* vmid source resistance
dc itest 0 10u 10u
let rout = (v(vmid)[1] - v(vmid)[0])/10u/1e3
echo vmid_rout_kohm = $&rout

* pin compliance from 0.2 v to vcc - 0.6 v
let vtop = $vtop - 0.6
dc vvi 0.2 $&vtop 0.05
let ipin = 1e6*i(vvi)
let comp = 100*(vecmax(ipin) - vecmin(ipin))/$iref
echo iout_compliance_pct = $&comp

* start-up from zero supplies
tran 0.5n 3u 0 1n
let ipin = i(vvi)
let last = length(ipin) - 1
let ifinal = ipin[last]
let vfinal = v(vmid)[last]
* settled after the last sample outside 2% of the final value; a start without overshoot never crosses the
* upper bound, so no crossing is measured
let t_start = 1e9*vecmax(time*(abs(ipin - ifinal) gt abs(0.02*ifinal)))
let tv_start = 1e9*vecmax(time*(abs(v(vmid) - vfinal) gt abs(0.02*vfinal)))
if abs(ifinal) < 0.5e-6*$iref
  let t_start = 1e9
  let tv_start = 1e9
end
echo startup_ns = $&t_start
echo vmid_startup_ns = $&tv_start
let ifinal = 1e6*ifinal
echo final_iref_ua = $&ifinal
let vce = vecmax(v(xbias.node_a))
let vce = vecmax(vce + (vecmax(v(xbias.node_c)) - vce)*(vecmax(v(xbias.node_c)) gt vce))
let vce = vecmax(vce + (vecmax(v(xbias.sense)) - vce)*(vecmax(v(xbias.sense)) gt vce))
let vce = vecmax(vce + ($vce_max - vce)*($vce_max gt vce))
set vce_max = "$&vce"

* temperature spread of i_ref r and vmid, and a start-up from zero at each temperature
set irr = ( )
set vms = ( )
setplot const
let sense_vce_min = 9
let sense_vbc_max = -9
let kick_max = 0
let kick_ids_max = 0
let start_worst = 0
let iref_dev_max = 0
foreach t -40 27 125
  option temp=$t
  op
  let irr = i(vvi)/(-i(vrmatch))
  let ia = 1e6*i(vvi)
  let vce = vecmax(v(xbias.node_a))
  let vce = vecmax(vce + (v(xbias.node_c) - vce)*(v(xbias.node_c) gt vce))
  let vce = vecmax(vce + (v(xbias.sense) - vce)*(v(xbias.sense) gt vce))
  let vce = vecmax(vce + ($vce_max - vce)*($vce_max gt vce))
  set vce_max = "$&vce"
  let s_vce = v(xbias.sense)
  let s_vbc = v(xbias.node_a) - v(xbias.sense)
  let s_kick = v(xbias.kick)
  let s_kids = 1e9*abs(@n.xbias.xmns.nsg13_hv_nmos[ids])
  echo temp $t iref_ua $&ia iref_r_v $&irr vmid_v $&v(vmid) sense_vce_v $&s_vce sense_vbc_v $&s_vbc kick_v $&s_kick done_v $&v(xbias.done) kick_ids_na $&s_kids
  set irr = ( $irr $&irr )
  set vms = ( $vms $&v(vmid) )
  set s_vce = "$&s_vce"
  set s_vbc = "$&s_vbc"
  set s_kick = "$&s_kick"
  set s_kids = "$&s_kids"
  set ia = "$&ia"

  tran 0.5n 2u 0 1n
  let ipin = i(vvi)
  let last = length(ipin) - 1
  let ifinal = ipin[last]
  let t_up = 1e9*vecmax(time*(abs(ipin - ifinal) gt abs(0.02*ifinal)))
  if abs(ifinal) < 0.5e-6*$ia
    let t_up = 1e9
  end
  let ifinal = 1e6*ifinal
  let dev = 100*abs(ifinal/$ia - 1)
  let kick_end = v(xbias.kick)[last]
  echo temp $t startup_ns $&t_up final_iref_ua $&ifinal iref_vs_op_pct $&dev kick_end_v $&kick_end
  set t_up = "$&t_up"
  set dev = "$&dev"
  set kick_end = "$&kick_end"
  setplot const
  let sense_vce_min = min(sense_vce_min, $s_vce)
  let sense_vbc_max = max(sense_vbc_max, $s_vbc)
  let kick_max = max(kick_max, max($s_kick, $kick_end))
  let kick_ids_max = max(kick_ids_max, $s_kids)
  let start_worst = max(start_worst, $t_up)
  let iref_dev_max = max(iref_dev_max, $dev)
end
let irr = vector(3)
let vms = vector(3)
let k = 0
foreach x $irr
  let irr[k] = $x
  let k = k + 1
end
let k = 0
foreach x $vms
  let vms[k] = $x
  let k = k + 1
end
let irr_spread = 100*(vecmax(irr) - vecmin(irr))/mean(irr)
let vm_spread = 100*(vecmax(vms) - vecmin(vms))/mean(vms)
echo iref_r_spread_pct = $&irr_spread
echo vmid_spread_pct = $&vm_spread
echo hbt_vce_max_v = $vce_max
echo sense_vce_min_v = $&sense_vce_min
echo sense_vbc_max_v = $&sense_vbc_max
echo kick_max_v = $&kick_max
echo kick_ids_max_na = $&kick_ids_max
echo startup_worst_ns = $&start_worst
echo startup_iref_vs_op_max_pct = $&iref_dev_max
rusage time
.endc
.end
