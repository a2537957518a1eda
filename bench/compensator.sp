pump release, hold and lone pulses, comparator g, offset, clip and lag
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../analog/bias.sp
.include ../analog/pump.sp
.include ../analog/tcc.sp
.include ../analog/filter.sp
.param vdd=1.2 vcc=2.5
* 10 gohm node shunts, without which a slow mismatch sample found no operating point on the bias npn
.options method=trap rshunt=1e10

.param vnom=0.6
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bias block at the corner
xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl ibp ibg i_outbuf i_retime i_spare
+ vdd vcc 0 bias
cw_vmid vmid 0 20f

* receiver diodes on the unused bias outputs
xl1 i_vi i_vi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 i_ring i_ring 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl5 i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl6 i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl7 i_lvl i_lvl 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl8 i_outbuf i_outbuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl9 i_retime i_retime 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl10 i_spare i_spare 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset low from a kit buffer
vprein prein 0 0
xbpre preset prein vdd 0 sg13g2_buf_2

* pump idle for the first 30 ns, then held by pump_en low to 50 ns with one pulse each way in the hold,
* one each way in the first two reference cycles after the release, then a lone up and a lone dn
venin enin 0 pwl(0 0 50n 0 50.04n {vdd})
vuin uin 0 pwl(0 0 36n 0 36.04n {vdd} 37n {vdd} 37.04n 0 51n 0 51.04n {vdd} 52n {vdd} 52.04n 0
+ 91n 0 91.04n {vdd} 92n {vdd} 92.04n 0)
vubin ubin 0 pwl(0 {vdd} 36n {vdd} 36.04n 0 37n 0 37.04n {vdd} 51n {vdd} 51.04n 0 52n 0 52.04n {vdd}
+ 91n {vdd} 91.04n 0 92n 0 92.04n {vdd})
vdin din 0 pwl(0 0 43n 0 43.04n {vdd} 44n {vdd} 44.04n 0 61n 0 61.04n {vdd} 62n {vdd} 62.04n 0
+ 131n 0 131.04n {vdd} 132n {vdd} 132.04n 0)
vdbin dbin 0 pwl(0 {vdd} 43n {vdd} 43.04n 0 44n 0 44.04n {vdd} 61n {vdd} 61.04n 0 62n 0 62.04n {vdd}
+ 131n {vdd} 131.04n 0 132n 0 132.04n {vdd})
xben pump_en enin vdd 0 sg13g2_buf_2
xbu up uin vdd 0 sg13g2_buf_2
xbub upb ubin vdd 0 sg13g2_buf_2
xbd dn din vdd 0 sg13g2_buf_2
xbdb dnb dbin vdd 0 sg13g2_buf_2
vhold vctrl 0 {vnom}
xpump up upb dn dnb pump_en vctrl ibp vdd vcc 0 pump

* tcc with its cz held at vnom: a 20 mV step at 35 ns, then 95 mV more at 80 ns
vctrlg vctrlg 0 dc {vnom} ac 1 pwl(0 {vnom} 35n {vnom} 35.05n {vnom+0.02} 80n {vnom+0.02} 80.1n {vnom+0.115})
vczg czg 0 {vnom}
xtcc vctrlg czg vmid preset ibg vdd vcc 0 tcc

* the loop filter's rz, 10 mV across it, for g times rz
vzr zr 0 {vnom+0.01}
vzc zc 0 {vnom}
xfilter zr zc vmid 0 vdd 0 filter

.control
set num_threads=1
set failed = 0

* small-signal g at 1 mhz, tau_s at 100 khz, tau_f at 10 mhz
ac dec 1 100k 10meg
let hg = i(vczg)/(v(xtcc.fast) - v(xtcc.slow))
let gsig = real(hg[1])
let gcomp = abs(hg[1])
let hs = v(xtcc.slow)
let hf = v(xtcc.fast)
let taus = -imag(hs[0])/real(hs[0])/(2*pi*frequency[0])
let tauf = -imag(hf[2])/real(hf[2])/(2*pi*frequency[2])
set gsig = "$&gsig"
set gcomp = "$&gcomp"
set taus = "$&taus"
set tauf = "$&tauf"
destroy all

* comparator offset at the operating point, referred to its input
op
let off = -i(vczg)/$gsig - (v(xtcc.fast) - v(xtcc.slow))
set offset = "$&off"
let rz = 0.01/abs(i(vzr))
set rz = "$&rz"
destroy all

tran 100p 170n

* lag: a first-order lag tau gives g vd - i = tau di/dt, so its integral over the step is tau times the change of i
let vdg = v(xtcc.fast) - v(xtcc.slow)
let vd0 = 1
let ig0 = 1
let ig1 = 1
meas tran vd0 find vdg at=34.9n
meas tran ig0 find i(vczg) at=34.9n
meas tran ig1 find i(vczg) at=75n
let lagerr = $gsig*(vdg - vd0) - (i(vczg) - ig0)
let lagint = 0
meas tran lagint integ lagerr from=35n to=75n
let lag = lagint/(ig1 - ig0)
if lagint = 0
  echo "error: lag measure failed"
  set failed = 1
end
set lag = "$&lag"

* clip at 100 mV of comparator input
let tclip = -1
meas tran tclip when vdg=0.1 fall=1 from=80n
if tclip < 0
  echo "error: clip measure failed"
  set failed = 1
end
let iclip = 0
meas tran iclip find i(vczg) at=tclip
set iclip = "$&iclip"

* release: charge of the first pulses after pump_en rises against the lone pulses later
let qhold = 1
let qup1 = 0
let qdn1 = 0
let qup = 0
let qdn = 0
meas tran qhold integ i(vhold) from=32n to=49.5n
meas tran qup1 integ i(vhold) from=50.5n to=60.5n
meas tran qdn1 integ i(vhold) from=60.5n to=70.5n
meas tran qup integ i(vhold) from=90.5n to=100.5n
meas tran qdn integ i(vhold) from=130.5n to=140.5n
if qup = 0
  echo "error: release measure failed"
  set failed = 1
end
if qdn = 0
  echo "error: release measure failed"
  set failed = 1
end
let relup = 100*qup1/qup
let reldn = 100*qdn1/qdn
let qholdr = abs(qhold)/abs(qup)
set relup = "$&relup"
set reldn = "$&reldn"
set qholdr = "$&qholdr"

* dummy node after the lone pulses, against its level at the end of each window
let dd = v(xpump.dummy)
let du0 = 0
let dn0 = 0
meas tran du0 find dd at=130n
meas tran dn0 find dd at=170n
let eu = abs(dd - du0)
let ed = abs(dd - dn0)
let exu = 0
let exd = 0
meas tran exu max eu from=91n to=130n
meas tran exd max ed from=131n to=170n
let tru = -1
let trd = -1
meas tran tru when eu=0.005 fall=last from=91n to=130n
meas tran trd when ed=0.005 fall=last from=131n to=170n
if tru < 0
  echo "error: dummy recovery after the up pulse not found"
  set failed = 1
end
if trd < 0
  echo "error: dummy recovery after the dn pulse not found"
  set failed = 1
end
let exu = 1e3*exu
let exd = 1e3*exd
let tru = 1e9*(tru - 92n)
let trd = 1e9*(trd - 132n)
set exu = "$&exu"
set exd = "$&exd"
set tru = "$&tru"
set trd = "$&trd"

if $failed = 0
  echo "release_up_pct = $relup"
  echo "release_dn_pct = $reldn"
  let x = 100*$qholdr
  echo "hold_charge_pct = $&x"
  echo "dummy_up_mv = $exu"
  echo "dummy_up_recovery_ns = $tru"
  echo "dummy_dn_mv = $exd"
  echo "dummy_dn_recovery_ns = $trd"
  let x = $gcomp*1e3
  echo "comp_g_ms = $&x"
  let x = $rz*1e-3
  echo "rz_kohm = $&x"
  let x = $gcomp*$rz
  echo "g_rz = $&x"
  let x = abs($iclip)*1e6
  echo "comp_clip_ua = $&x"
  let x = $lag*1e9
  echo "lag_ns = $&x"
  let x = $offset*1e3
  echo "comp_offset_mv = $&x"
  let x = $tauf*1e9
  echo "tau_f_ns = $&x"
  let x = $taus*1e9
  echo "tau_s_ns = $&x"
end
.endc
.end
