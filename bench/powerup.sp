powerup bench: outbuf and retime from supply ramp through clear release and gate open and close, tt
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../../main/analog/outbuf.sp
.include ../../main/analog/retime.sp
.param vdd=1.2 vcc=2.5
.param fosc=3g
.param t_grow=15n tau_grow=1n
.param t_release=30n t_open=32.1n t_close=38.05n

* supplies ramp in 10 ns, with separate sources for the power of the blocks
vccb vcc_blk 0 pwl(0 0 10n {vcc})
vcca vcc 0 pwl(0 0 10n {vcc})
vddb vdd_blk 0 pwl(0 0 10n {vdd})
vdda vdd 0 pwl(0 0 10n {vdd})

* i_ref copies from the bias block, starting behind the supplies
iob vcc ib_out pwl(0 0 5n 0 15n 20u)
irt vcc ib_rt pwl(0 0 5n 0 15n 20u)

* ring stand-in: a 3 GHz oscillation that grows from 1e-3 of full swing,
* with CML levels (high vcc, low vcc - 0.3 V) through the ring's 300 ohm
bamp amp 0 v=min(1, 1e-3*exp(max(0, time-t_grow)/tau_grow)) * (time > t_grow)
bosp osc_p_src 0 v=v(vcc) - 0.15 + 0.15*v(amp)*tanh(2.5*sin(6.283185307*fosc*time))/tanh(2.5)
bosn osc_n_src 0 v=v(vcc) - 0.15 - 0.15*v(amp)*tanh(2.5*sin(6.283185307*fosc*time))/tanh(2.5)
rosp osc_p_src osc_p 300
rosn osc_n_src osc_n 300
cosp osc_p 0 10f
cosn osc_n 0 10f

* control pins from kit buffers on vdd, with clear high from power-up
vclr clear_src 0 pwl(0 0 10n {vdd} {t_release} {vdd} {t_release+50p} 0)
ven en_src 0 pwl(0 0 {t_open} 0 {t_open+50p} {vdd} {t_close} {vdd} {t_close+50p} 0)
xbclr clear clear_src vdd 0 sg13g2_buf_2
xben out_en en_src vdd 0 sg13g2_buf_2

xrt osc_p osc_n out_en clear gate_p gate_n ib_rt vdd_blk vcc_blk 0 retime
xob osc_p osc_n gate_p gate_n clk_out_p clk_out_n ib_out vcc_blk 0 outbuf
* gate wire between the blocks
cgp gate_p 0 10f
cgn gate_n 0 10f

* tile clock buffer: npn13G2 pair, 1 mA tail, 50 fF of wire a side
cwp clk_out_p 0 50f
cwn clk_out_n 0 50f
xqtp tile_n clk_out_p tile_e 0 npn13G2 Nx=1
xqtn tile_p clk_out_n tile_e 0 npn13G2 Nx=1
rtp vcc tile_p 300
rtn vcc tile_n 300
itile tile_e 0 pwl(0 0 10n 1m)

.option noinit
.control
set num_threads=1
option method=trap
tran 1p 41n 0 2p

let diff = v(clk_out_p) - v(clk_out_n)
let period = 1/3g

* release and gate times at the block pins
let release = -1
let t_en_rise = -1
let t_en_fall = -1
meas tran release when v(clear)=0.6 fall=1
meas tran t_en_rise when v(out_en)=0.6 rise=1
meas tran t_en_fall when v(out_en)=0.6 fall=1
let failed = 0
if release < 0
  let failed = failed + 1
end
if t_en_rise < 0
  let failed = failed + 1
end
if t_en_fall < 0
  let failed = failed + 1
end

* first edge above 100 mV and the count before release
* each search loop ends on a measure that finds no crossing, which ngspice
* prints as an error
let first_edge = -1
meas tran first_edge when diff=0.1 rise=1
let edges_before = 0
let k = 1
let t_k = first_edge
while (t_k gt 0) and (t_k lt release)
  let edges_before = edges_before + 1
  let k = k + 1
  let t_k = -1
  meas tran t_k when diff=0.1 rise=$&k
end
if first_edge lt 0
  echo "note: no edge above 100 mV in the run"
  let failed = failed + 1
end

* pulse widths at 0 V across the opening and the closing of the gate
let runts = 0
let pulses = 0
let shortest = 1
let win_start = t_en_rise
let win_stop = t_en_rise + 2n
let pass = 1
while pass le 2
  let k = 1
  let t_rise = -1
  let td_now = win_start
  meas tran t_rise when diff=0 rise=1 td=$&td_now
  while (t_rise gt 0) and (t_rise lt win_stop)
    let t_fall = -1
    meas tran t_fall when diff=0 fall=1 td=$&t_rise
    if t_fall gt 0
      let width = t_fall - t_rise
      let pulses = pulses + 1
      if width lt shortest
        let shortest = width
      end
      if width lt 0.4*period
        let runts = runts + 1
      end
    end
    let td_now = t_rise + 10p
    let t_rise = -1
    meas tran t_rise when diff=0 rise=1 td=$&td_now
  end
  let win_start = t_en_fall - 1n
  let win_stop = t_en_fall + 2n
  let pass = pass + 1
end

* disturbance of the closed output while the gate opens, from rest
let t_b0 = t_en_rise - 0.5n
let t_b1 = first_edge - 60p
meas tran rest avg diff from=$&t_b0 to=$&t_en_rise
meas tran bump max diff from=$&t_en_rise to=$&t_b1
let open_bump_mv = (bump - rest)*1e3

* the gate must cross while the oscillator is low: time from the falling
* oscillator edge to the gate's zero crossing, against half a period
let osc_diff = v(osc_p) - v(osc_n)
meas tran gate_open when v(gate_p)=v(gate_n) rise=1 td=$&t_en_rise
meas tran gate_shut when v(gate_p)=v(gate_n) fall=1 td=$&t_en_fall
let t_back = gate_open - period
meas tran osc_fall_open when osc_diff=0 fall=1 td=$&t_back
let t_back = gate_shut - period
meas tran osc_fall_shut when osc_diff=0 fall=1 td=$&t_back
let gate_open_ps = (gate_open - osc_fall_open)*1e12
let gate_shut_ps = (gate_shut - osc_fall_shut)*1e12

* nothing may pass once the gate is closed again
let late_edge = -1
let after = t_en_fall + 1n
meas tran late_edge when diff=0.1 rise=1 td=$&after
let edges_after_close = late_edge gt 0

* power over ten periods with the gate open and full swing
let t_p0 = 34n
let t_p1 = 34n + 10*period
let supply_power = -(v(vcc_blk)*i(vccb) + v(vdd_blk)*i(vddb))
meas tran power avg supply_power from=$&t_p0 to=$&t_p1
let power_mw = power*1e3

* largest vce of every hbt in the two blocks
let vce_q1 = vecmax(v(clk_out_n) - v(xob.top))
let vce_q2 = vecmax(v(clk_out_p) - v(xob.top))
let vce_q3 = vecmax(v(xob.top) - v(xob.tail))
let vce_qb1 = vecmax(v(xrt.clock_n) - v(xrt.clock_tail))
let vce_qb2 = vecmax(v(xrt.clock_p) - v(xrt.clock_tail))
let vce_qfp = vecmax(v(vcc_blk) - v(xrt.ck_p))
let vce_qfn = vecmax(v(vcc_blk) - v(xrt.ck_n))
let vce_qm1 = vecmax(v(xrt.m_n) - v(xrt.m_track))
let vce_qm2 = vecmax(v(xrt.m_p) - v(xrt.m_track))
let vce_qm3 = vecmax(v(xrt.m_n) - v(xrt.m_hold))
let vce_qm4 = vecmax(v(xrt.m_p) - v(xrt.m_hold))
let vce_qm5 = vecmax(v(xrt.m_track) - v(xrt.master_tail))
let vce_qm6 = vecmax(v(xrt.m_hold) - v(xrt.master_tail))
let vce_qs1 = vecmax(v(xrt.s_n) - v(xrt.s_track))
let vce_qs2 = vecmax(v(xrt.s_p) - v(xrt.s_track))
let vce_qs3 = vecmax(v(xrt.s_n) - v(xrt.s_hold))
let vce_qs4 = vecmax(v(xrt.s_p) - v(xrt.s_hold))
let vce_qs5 = vecmax(v(xrt.s_track) - v(xrt.slave_tail))
let vce_qs6 = vecmax(v(xrt.s_hold) - v(xrt.slave_tail))
let vce_qgp = vecmax(v(vcc_blk) - v(gate_p))
let vce_qgn = vecmax(v(vcc_blk) - v(gate_n))
let hbt_vce_max_v = 0
foreach name vce_q1 vce_q2 vce_q3 vce_qb1 vce_qb2 vce_qfp vce_qfn vce_qm1 vce_qm2 vce_qm3 vce_qm4 vce_qm5 vce_qm6 vce_qs1 vce_qs2 vce_qs3 vce_qs4 vce_qs5 vce_qs6 vce_qgp vce_qgn
  if $name gt hbt_vce_max_v
    let hbt_vce_max_v = $name
    set worst = $name
  end
end
* npn13G2v, rated 2.5 V, printed apart
let vce_q4 = vecmax(v(clk_out_p) - v(xob.tail))
let vce_q4dummy = vecmax(v(clk_out_n) - v(xob.tail))
let vce_qmc = vecmax(v(xrt.m_p) - v(xrt.master_tail))
let vce_qsc = vecmax(v(xrt.s_p) - v(xrt.slave_tail))
let hbtv_vce_max_v = max(max(vce_q4, vce_q4dummy), max(vce_qmc, vce_qsc))

let first_edge_ns = first_edge*1e9
let release_ns = release*1e9
let shortest_ps = shortest*1e12
echo "first_edge_ns = $&first_edge_ns"
echo "release_ns = $&release_ns"
echo "edges_before_release = $&edges_before"
echo "runt_pulses = $&runts"
echo "pulses_checked = $&pulses"
echo "shortest_pulse_ps = $&shortest_ps"
echo "edges_after_close = $&edges_after_close"
echo "open_bump_mv = $&open_bump_mv"
echo "gate_open_after_fall_ps = $&gate_open_ps"
echo "gate_shut_after_fall_ps = $&gate_shut_ps"
echo "power_mw = $&power_mw"
echo "hbt_vce_max_v = $&hbt_vce_max_v"
echo "hbt_vce_worst = $worst"
echo "hbtv_vce_max_v = $&hbtv_vce_max_v"
echo "measures_failed = $&failed"
.endc
.end
