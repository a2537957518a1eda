pfd bench: pulse widths, dead zone and phase check at tt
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

* reference through 50 ohm with 50 ps edges, logic input on the same net
vref ref_src 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
xlogic ref_logic ref vdd 0 sg13g2_buf_1

* divider edge offset by cycle: 0 0 0 +200p -200p +20p +2n 0
vdiv div_src 0 pwl(0 0
+ {2n} 0 {2n+50p} 1.2 {2n+5n} 1.2 {2n+5.05n} 0
+ {12n} 0 {12n+50p} 1.2 {12n+5n} 1.2 {12n+5.05n} 0
+ {22n} 0 {22n+50p} 1.2 {22n+5n} 1.2 {22n+5.05n} 0
+ {32n+200p} 0 {32n+200p+50p} 1.2 {32n+200p+5n} 1.2 {32n+200p+5.05n} 0
+ {42n-200p} 0 {42n-200p+50p} 1.2 {42n-200p+5n} 1.2 {42n-200p+5.05n} 0
+ {52n+20p} 0 {52n+20p+50p} 1.2 {52n+20p+5n} 1.2 {52n+20p+5.05n} 0
+ {62n+2n} 0 {62n+2n+50p} 1.2 {62n+2n+5n} 1.2 {62n+2n+5.05n} 0
+ {72n} 0 {72n+50p} 1.2 {72n+5n} 1.2 {72n+5.05n} 0)
rdiv div_src div_in 50
xdivbuf div_in div vdd 0 refbuf

xpfd ref div up upb dn dnb phase_ok vdd 0 pfd

* pump inputs
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.option noinit
.control
set num_threads=1
option method=trap
tran 20p 84n

* sentinels show a measure that did not run
let up0 = -1
let dn0 = -1
let up200 = -1
let dn200 = -1
let upm200 = -1
let dnm200 = -1
let up20 = -1
let dn20 = -1
let ok0 = -1
let ok2n = -1
let okback = -1
let skew_on = -1
let skew_off = -1

meas tran up0 trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn0 trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
meas tran up200 trig v(up) val=0.6 rise=4 targ v(up) val=0.6 fall=4
meas tran dn200 trig v(dn) val=0.6 rise=4 targ v(dn) val=0.6 fall=4
meas tran upm200 trig v(up) val=0.6 rise=5 targ v(up) val=0.6 fall=5
meas tran dnm200 trig v(dn) val=0.6 rise=5 targ v(dn) val=0.6 fall=5
meas tran up20 trig v(up) val=0.6 rise=6 targ v(up) val=0.6 fall=6
meas tran dn20 trig v(dn) val=0.6 rise=6 targ v(dn) val=0.6 fall=6
meas tran ok0 find v(phase_ok) at=31.8n
meas tran ok2n find v(phase_ok) at=71.8n
meas tran okback find v(phase_ok) at=81.8n
meas tran skew_on trig v(up) val=0.6 rise=3 targ v(upb) val=0.6 fall=3
meas tran skew_off trig v(up) val=0.6 fall=3 targ v(upb) val=0.6 rise=3

let failed = 0
foreach name up0 dn0 up200 dn200 upm200 dnm200 up20 dn20 ok0 ok2n okback skew_on skew_off
  if $name = -1
    let failed = failed + 1
  end
end

let reset_delay_ps = up0*1e12
let reset_delay_dn_ps = dn0*1e12
let up_width_ps = up200*1e12
let dn_at_plus200_ps = dn200*1e12
let dn_width_ps = dnm200*1e12
let up_at_minus200_ps = upm200*1e12
let net_at_0_ps = (up0-dn0)*1e12
let net_at_20ps_ps = (up20-dn20)*1e12
let gain_at_20ps = (net_at_20ps_ps-net_at_0_ps)/20
let phase_ok_at_0 = ok0 gt 0.6
let phase_ok_at_2ns = ok2n gt 0.6
let phase_ok_after = okback gt 0.6
let up_skew_on_ps = skew_on*1e12
let up_skew_off_ps = skew_off*1e12

echo "reset_delay_ps = $&reset_delay_ps"
echo "reset_delay_dn_ps = $&reset_delay_dn_ps"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "dn_at_plus200_ps = $&dn_at_plus200_ps"
echo "up_at_minus200_ps = $&up_at_minus200_ps"
echo "net_at_0_ps = $&net_at_0_ps"
echo "net_at_20ps_ps = $&net_at_20ps_ps"
echo "gain_at_20ps = $&gain_at_20ps"
echo "phase_ok_at_0 = $&phase_ok_at_0"
echo "phase_ok_at_2ns = $&phase_ok_at_2ns"
echo "phase_ok_after = $&phase_ok_after"
echo "up_skew_on_ps = $&up_skew_on_ps"
echo "up_skew_off_ps = $&up_skew_off_ps"
echo "measures_failed = $&failed"
.endc
.end
