preset of the filter and tcc nodes to V_mid through the V_mid buffer, from 0 V and from 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../analog/bias.sp
.include ../analog/vmidbuf.sp
.include ../analog/pump.sp
.include ../analog/filter.sp
.include ../analog/tcc.sp
.param vdd=1.2 vcc=2.5
.options method=trap

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bias at the corner, its spare output biases the buffer
xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl ibp ibt i_outbuf i_retime i_spare
+ vdd vcc 0 bias
xvmidbuf vmid i_spare vmid_buf vdd vcc 0 vmidbuf
cw_vmid vmid 0 20f
cw_vmid_buf vmid_buf 0 20f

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

* logic outputs through kit buffers: pump off, no pfd pulses, preset asserted at 10 ns
vupin upin 0 0
vupbin upbin 0 {vdd}
vdnin dnin 0 0
vdnbin dnbin 0 {vdd}
venin enin 0 0
vprein prein 0 pwl(0 0 10n 0 10.05n {vdd})
xbup up upin vdd 0 sg13g2_buf_2
xbupb upb upbin vdd 0 sg13g2_buf_2
xbdn dn dnin vdd 0 sg13g2_buf_2
xbdnb dnb dnbin vdd 0 sg13g2_buf_2
xben pump_en enin vdd 0 sg13g2_buf_2
xbpre preset prein vdd 0 sg13g2_buf_2

xpump up upb dn dnb pump_en vctrl ibp vdd vcc 0 pump
xfilter vctrl cz vmid_buf preset vdd 0 filter
xtcc vctrl cz vmid_buf preset ibt vdd vcc 0 tcc
cw_vctrl vctrl 0 20f
cw_cz cz 0 10f

* start level: a bench source through 2 kohm of rppd and a kit transmission gate holds every
* node while preset is low, and the gate opens as preset is asserted
vstart start 0 0
xrstart start hold 0 rppd w=1u l=7.8u
vholdin holdin 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xbhold holdn holdin vdd 0 sg13g2_buf_2
xbholdb holdp holdn vdd 0 sg13g2_inv_2
xtgn hold holdn vctrl 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xtgp hold holdp vctrl vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u

.control
set num_threads=1
set failed = 0

* buffer offset with the switches open
op
let off = 1e3*(v(vmid_buf) - v(vmid))
set offset = "$&off"
set vmidv = "$&v(vmid)"
destroy all

set worst = 0
foreach vs 0 1.2
  alter vstart dc = $vs
  tran 100p 110n
  let e = abs(v(vctrl) - v(vmid))
  let e2 = abs(v(cz) - v(vmid))
  let e = e + (e2 - e)*(e2 gt e)
  let e2 = abs(v(xtcc.fast) - v(vmid))
  let e = e + (e2 - e)*(e2 gt e)
  let e2 = abs(v(xtcc.slow) - v(vmid))
  let e = e + (e2 - e)*(e2 gt e)
  let e0 = 0
  meas tran e0 find e at=9n
  if e0 < 0.5
    echo "error: nodes did not start near $vs V"
    set failed = 1
  end
  let ts = -1
  meas tran ts when e=0.005 fall=last from=10n
  if ts < 0
    echo "error: preset from $vs V does not reach 5 mV"
    set failed = 1
  end
  let tns = 1e9*(ts - 10.025n)
  let efin = 0
  meas tran efin find e at=110n
  let efin = 1e3*efin
  if efin > 5
    echo "error: preset from $vs V is more than 5 mV off at 100 ns"
    set failed = 1
  end
  let s0 = 1e3*e0
  echo "start $vs V: error $&s0 mV before preset, settled in $&tns ns, $&efin mV at 100 ns"
  if $vs = 0
    set tlow = "$&tns"
    set elow = "$&efin"
  else
    set thigh = "$&tns"
    set ehigh = "$&efin"
  end
  if tns > $worst
    set worst = "$&tns"
  end
  destroy all
end

if $failed = 0
  echo "preset_settle_ns = $worst"
  echo "preset_settle_low_ns = $tlow"
  echo "preset_settle_high_ns = $thigh"
  echo "preset_error_low_mv = $elow"
  echo "preset_error_high_mv = $ehigh"
  echo "vmidbuf_offset_mv = $offset"
  echo "vmid_v = $vmidv"
end
.endc
.end
