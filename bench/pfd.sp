pfd bench: reset pulse, pulse widths, dead zone and phase check of either sign
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../analog/refbuf.sp
.include ../analog/pfd.sp
.param vdd=1.2 vcc=2.5

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* reference through 50 ohm with 50 ps edges, logic input on the same net
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
xbuf_ref ref_logic ref vdd 0 sg13g2_buf_1

* divided clock, its edge offset from the reference changing cycle by cycle
* (positive lags, in ps):
*   cycles 0 to 17: 0 0 0 +200 -200 +20 0 +2000 0 0 -2000 0 0 +300 0 -300 0 0
*   cycles 18 to 32: leads of 400 to 1100 in 50 ps steps
*   cycles 33 and 34: 0
*   cycles 35 to 49: lags of 400 to 1100 in 50 ps steps
*   cycle 50: 0
vdiv div_src 0 pwl(0 0
+ {2n} 0 {2n+50p} {vdd} {2n+5n} {vdd} {2n+5.05n} 0
+ {12n} 0 {12n+50p} {vdd} {12n+5n} {vdd} {12n+5.05n} 0
+ {22n} 0 {22n+50p} {vdd} {22n+5n} {vdd} {22n+5.05n} 0
+ {32n+200p} 0 {32n+200p+50p} {vdd} {32n+200p+5n} {vdd} {32n+200p+5.05n} 0
+ {42n-200p} 0 {42n-200p+50p} {vdd} {42n-200p+5n} {vdd} {42n-200p+5.05n} 0
+ {52n+20p} 0 {52n+20p+50p} {vdd} {52n+20p+5n} {vdd} {52n+20p+5.05n} 0
+ {62n} 0 {62n+50p} {vdd} {62n+5n} {vdd} {62n+5.05n} 0
+ {72n+2000p} 0 {72n+2000p+50p} {vdd} {72n+2000p+5n} {vdd} {72n+2000p+5.05n} 0
+ {82n} 0 {82n+50p} {vdd} {82n+5n} {vdd} {82n+5.05n} 0
+ {92n} 0 {92n+50p} {vdd} {92n+5n} {vdd} {92n+5.05n} 0
+ {102n-2000p} 0 {102n-2000p+50p} {vdd} {102n-2000p+5n} {vdd} {102n-2000p+5.05n} 0
+ {112n} 0 {112n+50p} {vdd} {112n+5n} {vdd} {112n+5.05n} 0
+ {122n} 0 {122n+50p} {vdd} {122n+5n} {vdd} {122n+5.05n} 0
+ {132n+300p} 0 {132n+300p+50p} {vdd} {132n+300p+5n} {vdd} {132n+300p+5.05n} 0
+ {142n} 0 {142n+50p} {vdd} {142n+5n} {vdd} {142n+5.05n} 0
+ {152n-300p} 0 {152n-300p+50p} {vdd} {152n-300p+5n} {vdd} {152n-300p+5.05n} 0
+ {162n} 0 {162n+50p} {vdd} {162n+5n} {vdd} {162n+5.05n} 0
+ {172n} 0 {172n+50p} {vdd} {172n+5n} {vdd} {172n+5.05n} 0
+ {182n-400p} 0 {182n-400p+50p} {vdd} {182n-400p+5n} {vdd} {182n-400p+5.05n} 0
+ {192n-450p} 0 {192n-450p+50p} {vdd} {192n-450p+5n} {vdd} {192n-450p+5.05n} 0
+ {202n-500p} 0 {202n-500p+50p} {vdd} {202n-500p+5n} {vdd} {202n-500p+5.05n} 0
+ {212n-550p} 0 {212n-550p+50p} {vdd} {212n-550p+5n} {vdd} {212n-550p+5.05n} 0
+ {222n-600p} 0 {222n-600p+50p} {vdd} {222n-600p+5n} {vdd} {222n-600p+5.05n} 0
+ {232n-650p} 0 {232n-650p+50p} {vdd} {232n-650p+5n} {vdd} {232n-650p+5.05n} 0
+ {242n-700p} 0 {242n-700p+50p} {vdd} {242n-700p+5n} {vdd} {242n-700p+5.05n} 0
+ {252n-750p} 0 {252n-750p+50p} {vdd} {252n-750p+5n} {vdd} {252n-750p+5.05n} 0
+ {262n-800p} 0 {262n-800p+50p} {vdd} {262n-800p+5n} {vdd} {262n-800p+5.05n} 0
+ {272n-850p} 0 {272n-850p+50p} {vdd} {272n-850p+5n} {vdd} {272n-850p+5.05n} 0
+ {282n-900p} 0 {282n-900p+50p} {vdd} {282n-900p+5n} {vdd} {282n-900p+5.05n} 0
+ {292n-950p} 0 {292n-950p+50p} {vdd} {292n-950p+5n} {vdd} {292n-950p+5.05n} 0
+ {302n-1000p} 0 {302n-1000p+50p} {vdd} {302n-1000p+5n} {vdd} {302n-1000p+5.05n} 0
+ {312n-1050p} 0 {312n-1050p+50p} {vdd} {312n-1050p+5n} {vdd} {312n-1050p+5.05n} 0
+ {322n-1100p} 0 {322n-1100p+50p} {vdd} {322n-1100p+5n} {vdd} {322n-1100p+5.05n} 0
+ {332n} 0 {332n+50p} {vdd} {332n+5n} {vdd} {332n+5.05n} 0
+ {342n} 0 {342n+50p} {vdd} {342n+5n} {vdd} {342n+5.05n} 0
+ {352n+400p} 0 {352n+400p+50p} {vdd} {352n+400p+5n} {vdd} {352n+400p+5.05n} 0
+ {362n+450p} 0 {362n+450p+50p} {vdd} {362n+450p+5n} {vdd} {362n+450p+5.05n} 0
+ {372n+500p} 0 {372n+500p+50p} {vdd} {372n+500p+5n} {vdd} {372n+500p+5.05n} 0
+ {382n+550p} 0 {382n+550p+50p} {vdd} {382n+550p+5n} {vdd} {382n+550p+5.05n} 0
+ {392n+600p} 0 {392n+600p+50p} {vdd} {392n+600p+5n} {vdd} {392n+600p+5.05n} 0
+ {402n+650p} 0 {402n+650p+50p} {vdd} {402n+650p+5n} {vdd} {402n+650p+5.05n} 0
+ {412n+700p} 0 {412n+700p+50p} {vdd} {412n+700p+5n} {vdd} {412n+700p+5.05n} 0
+ {422n+750p} 0 {422n+750p+50p} {vdd} {422n+750p+5n} {vdd} {422n+750p+5.05n} 0
+ {432n+800p} 0 {432n+800p+50p} {vdd} {432n+800p+5n} {vdd} {432n+800p+5.05n} 0
+ {442n+850p} 0 {442n+850p+50p} {vdd} {442n+850p+5n} {vdd} {442n+850p+5.05n} 0
+ {452n+900p} 0 {452n+900p+50p} {vdd} {452n+900p+5n} {vdd} {452n+900p+5.05n} 0
+ {462n+950p} 0 {462n+950p+50p} {vdd} {462n+950p+5n} {vdd} {462n+950p+5.05n} 0
+ {472n+1000p} 0 {472n+1000p+50p} {vdd} {472n+1000p+5n} {vdd} {472n+1000p+5.05n} 0
+ {482n+1050p} 0 {482n+1050p+50p} {vdd} {482n+1050p+5n} {vdd} {482n+1050p+5.05n} 0
+ {492n+1100p} 0 {492n+1100p+50p} {vdd} {492n+1100p+5n} {vdd} {492n+1100p+5.05n} 0
+ {502n} 0 {502n+50p} {vdd} {502n+5n} {vdd} {502n+5.05n} 0)
rdiv div_src div_in 50
xdivbuf div_in div vdd 0 refbuf
xbuf_div div_logic div vdd 0 sg13g2_buf_1

xpfd ref div up upb dn dnb phase_ok vdd 0 pfd

* pump steering gates at their working point
* 4 kohm and 1 kohm stand in for the 250 uA sources, so a moment with both
* switches off cannot run the source nodes away
vctrl vctrl_src 0 0.6
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 1p
vdummy dummy_src 0 0.6
rdummy dummy_src dummy 1k
cdummy dummy 0 1p
rnup vcc nup 4k
cnup nup 0 20f
xmsuo vctrl upb nup nup sg13_hv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xmsud dummy up nup nup sg13_hv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
rndn ndn 0 1k
xmsdo vctrl dn ndn 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmsdd dummy dnb ndn 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* logic input buffer on phase_ok
xbuf_pok phase_ok_logic phase_ok vdd 0 sg13g2_buf_1

* wire between the blocks
cw_ref ref 0 10f
cw_div div 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_pok phase_ok 0 5f

.option noinit
.control
set num_threads=1
option method=trap
* widths first, over the aligned and small-offset cycles at a fine step
tran 20p 62n

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let failed = 0

* pulse widths, from 3 ns before the reference edge of each cycle
* sentinels show a measure that did not run
set names = ( up0 dn0 up200 dn200 upm200 dnm200 up20 dn20 skew_on skew_off )
foreach name $names
  let $name = -1
end
meas tran up0 trig v(up) val=$&half rise=1 td=19n targ v(up) val=$&half fall=1 td=19n
meas tran dn0 trig v(dn) val=$&half rise=1 td=19n targ v(dn) val=$&half fall=1 td=19n
meas tran up200 trig v(up) val=$&half rise=1 td=29n targ v(up) val=$&half fall=1 td=29n
meas tran dn200 trig v(dn) val=$&half rise=1 td=29n targ v(dn) val=$&half fall=1 td=29n
meas tran upm200 trig v(up) val=$&half rise=1 td=39n targ v(up) val=$&half fall=1 td=39n
meas tran dnm200 trig v(dn) val=$&half rise=1 td=39n targ v(dn) val=$&half fall=1 td=39n
meas tran up20 trig v(up) val=$&half rise=1 td=49n targ v(up) val=$&half fall=1 td=49n
meas tran dn20 trig v(dn) val=$&half rise=1 td=49n targ v(dn) val=$&half fall=1 td=49n
meas tran skew_on trig v(up) val=$&half rise=1 td=19n targ v(upb) val=$&half fall=1 td=19n
meas tran skew_off trig v(up) val=$&half fall=1 td=19n targ v(upb) val=$&half rise=1 td=19n
foreach name $names
  if $name = -1
    let failed = failed + 1
  end
end

let reset_pulse_up_ps = up0*1e12
let reset_pulse_dn_ps = dn0*1e12
let reset_pulse_ps = (up0 + dn0)*0.5e12
let up_width_ps = up200*1e12
let dn_width_ps = dnm200*1e12
let dn_at_plus200_ps = dn200*1e12
let up_at_minus200_ps = upm200*1e12
let net_at_0_ps = (up0 - dn0)*1e12
let net_at_20ps_ps = (up20 - dn20)*1e12
let gain_at_20ps = (net_at_20ps_ps - net_at_0_ps)/20
let up_skew_on_ps = skew_on*1e12
let up_skew_off_ps = skew_off*1e12

echo "reset_pulse_ps = $&reset_pulse_ps"
echo "reset_pulse_up_ps = $&reset_pulse_up_ps"
echo "reset_pulse_dn_ps = $&reset_pulse_dn_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "dn_at_plus200_ps = $&dn_at_plus200_ps"
echo "up_at_minus200_ps = $&up_at_minus200_ps"
echo "net_at_0_ps = $&net_at_0_ps"
echo "net_at_20ps_ps = $&net_at_20ps_ps"
echo "gain_at_20ps = $&gain_at_20ps"
echo "up_skew_on_ps = $&up_skew_on_ps"
echo "up_skew_off_ps = $&up_skew_off_ps"
set width_failed = "$&failed"

* the phase checks need only a coarse step
tran 20p 510n 0 100p

meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let failed = $width_failed

* phase_ok of a cycle, read 6 ns after its reference edge
* a lead is still seen in the cycle after it, which is why two aligned
* cycles follow the 2 ns lead
let ok = vector(51)
let k = 0
while k lt 51
  let t_read = 10n*k + 8n
  let level = -1
  meas tran level find v(phase_ok) at=$&t_read
  if level = -1
    let failed = failed + 1
  end
  let ok[k] = level gt half
  let k = k + 1
end

* threshold of each sign, halfway between the last error kept and the
* first dropped; a kept error above a dropped one is counted as out of order
let sweep_ps = 400 + 50*vector(15)
set signs = ( lead lag )
set starts = ( 18 35 )
let side = 1
while side le 2
  set sign = $signs[$&side]
  set start = $starts[$&side]
  let first_drop = -1
  let out_of_order = 0
  let j = 0
  while j lt 15
    let kept = ok[$start + j]
    if (kept = 0) and (first_drop lt 0)
      let first_drop = j
    end
    if (kept = 1) and (first_drop ge 0)
      let out_of_order = out_of_order + 1
    end
    let j = j + 1
  end
  if first_drop le 0
    echo "note: no threshold for the $sign sweep"
    let failed = failed + 1
    let first_drop = 1
  end
  let threshold_{$sign} = sweep_ps[first_drop] - 25
  let order_{$sign} = out_of_order
  let side = side + 1
end

let phase_ok_aligned = ok[6]
let phase_ok_lag_2ns = ok[7]
let phase_ok_after_lag = ok[9]
let phase_ok_lead_2ns = ok[10]
let phase_ok_after_lead = ok[12]
let phase_ok_lag_300ps = ok[13]
let phase_ok_lead_300ps = ok[15]
let phase_ok_lead_threshold_ps = threshold_lead
let phase_ok_lag_threshold_ps = threshold_lag
let phase_ok_sweep_out_of_order = order_lead + order_lag

echo "phase_ok_aligned = $&phase_ok_aligned"
echo "phase_ok_lag_2ns = $&phase_ok_lag_2ns"
echo "phase_ok_lead_2ns = $&phase_ok_lead_2ns"
echo "phase_ok_after_lag = $&phase_ok_after_lag"
echo "phase_ok_after_lead = $&phase_ok_after_lead"
echo "phase_ok_lag_300ps = $&phase_ok_lag_300ps"
echo "phase_ok_lead_300ps = $&phase_ok_lead_300ps"
echo "phase_ok_lead_threshold_ps = $&phase_ok_lead_threshold_ps"
echo "phase_ok_lag_threshold_ps = $&phase_ok_lag_threshold_ps"
echo "phase_ok_sweep_out_of_order = $&phase_ok_sweep_out_of_order"
echo "measures_failed = $&failed"
.endc
.end
