powerup bench: bias, oscillator, retime and outbuf from a supply ramp through clear release and gate open and close
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../analog/bias.sp
.include ../analog/vi.sp
.include ../analog/bandbank.sp
.include ../analog/ring.sp
.include ../analog/div2.sp
.include ../analog/outbuf.sp
.include ../analog/retime.sp
.param t_ramp=100n
.param t_release=302n t_open=304.1n t_close=314.05n

* search = 1 builds the trim search runs below: supplies up from the start,
* a start kick and the vco bench's output load
.param search=0 trim=8
.param trim0={trim - 2*floor(trim/2)} trim1={floor(trim/2) - 2*floor(trim/4)}
.param trim2={floor(trim/4) - 2*floor(trim/8)} trim3={floor(trim/8)}

* supplies ramp from zero
vcca vcc 0 pwl(0 {search*vcc} {t_ramp} {vcc})
vdda vdd 0 pwl(0 {search*vdd} {t_ramp} {vdd})

* bias, with 40 kOhm (0.8 V at 20 uA) on the pins of blocks left out
xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias
rdiv23a i_div23a 0 40k
rdiv23b i_div23b 0 40k
rdiv23c i_div23c 0 40k
rlvl i_lvl 0 40k
rpump i_pump 0 40k
rtcc i_tcc 0 40k
rspare i_spare 0 40k

* band 15 and the trim under test, from power-up
vband band 0 pwl(0 {search*vdd} {t_ramp} {vdd})
vtrim0 t0 0 pwl(0 {search*trim0*vdd} {t_ramp} {trim0*vdd})
vtrim1 t1 0 pwl(0 {search*trim1*vdd} {t_ramp} {trim1*vdd})
vtrim2 t2 0 pwl(0 {search*trim2*vdd} {t_ramp} {trim2*vdd})
vtrim3 t3 0 pwl(0 {search*trim3*vdd} {t_ramp} {trim3*vdd})

* oscillator, with vctrl held through the preset's 3 kOhm
rpre vctrl_src vctrl 3k
xvi vctrl vmid i_vi t0 t1 t2 t3 iu vdd vcc 0 vi
xbank iu band band band band tail1 tail2 tail3 tailr vdd vcc 0 bandbank
xring tail1 tail2 tail3 tailr i_ring osc_p osc_n vcc 0 ring
cw_osc_p osc_p 0 15f
cw_osc_n osc_n 0 15f
cw_vctrl vctrl 0 20f
cw_vmid vmid 0 20f
cw_iu iu 0 10f

.if (search == 1)

* search runs
* vctrl held at the bias block's own V_mid, as the logic's preset holds it
epre vctrl_src 0 vmid 0 1

* ngspice finds no operating point with the divider, retime and outbuf at
* full supply (it fails from the HBT self-heating start), so these runs load
* the ring as the vco bench does: 30 fF and one base of a cml pair with a
* 1 mA tail on each output
rdiv2 i_div2 0 40k
routbuf i_outbuf 0 40k
rretime i_retime 0 40k
vload vload 0 {vcc}
cl_p osc_p 0 30f
cl_n osc_n 0 30f
xql_p vload osc_p load_e 0 npn13G2 Nx=1
xql_n vload osc_n load_e 0 npn13G2 Nx=1
il load_e 0 1m
ikick osc_p 0 pulse(0 300u 20p 20p 20p 100p)

.else

* vctrl held by the filter preset
vpre vctrl_src 0 0.6

* oscillator with the divider input as a load
* no start kick: the closed gate loads osc_p and osc_n unequally, which is
* enough to start the ring
xdiv osc_p osc_n div_p div_n i_div2 vcc 0 div2
cdiv_p div_p 0 5f
cdiv_n div_n 0 5f

* control pins from kit buffers on vdd, with clear high from power-up
* outbuf and retime have their own sources for the power figure
vccb vcc_blk 0 pwl(0 0 {t_ramp} {vcc})
vddb vdd_blk 0 pwl(0 0 {t_ramp} {vdd})
vclr clear_src 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release+50p} 0)
ven en_src 0 pwl(0 0 {t_open} 0 {t_open+50p} {vdd} {t_close} {vdd} {t_close+50p} 0)
xbuf_clr clear clear_src vdd 0 sg13g2_buf_1
xbuf_oen out_en en_src vdd 0 sg13g2_buf_1

xrt osc_p osc_n out_en clear gate_p gate_n i_retime vdd_blk vcc_blk 0 retime
xob osc_p osc_n gate_p gate_n clk_out_p clk_out_n i_outbuf vcc_blk 0 outbuf
cw_gate_p gate_p 0 10f
cw_gate_n gate_n 0 10f

* tile clock buffer: npn13G2 pair, 1 mA tail, 50 fF of wire a side
vtile vcc_tile 0 pwl(0 0 {t_ramp} {vcc})
cwp clk_out_p 0 50f
cwn clk_out_n 0 50f
xqtp tile_n clk_out_p tile_e 0 npn13G2 Nx=1
xqtn tile_p clk_out_n tile_e 0 npn13G2 Nx=1
rtp vcc_tile tile_p 300
rtn vcc_tile tile_n 300
itile tile_e 0 pwl(0 0 {t_ramp} 1m)

.endif

.option noinit
.control
set num_threads=1
option method=trap
set resplot = $curplot

* trim search as the logic runs it, at band 15 and V_mid: a count of divided
* edges over 16 reference cycles at N = 16 against 32, most significant bit
* first, then the counted code nearest 32 with ties to the lower code. each
* run reads three periods from 1 ns after the kick, as the vco bench does
alterparam search=1
let count = vector(16)
let counted = vector(16)
let search_failed = 0
let trim = 0
let step = 0
while step < 4
  let trial = trim + 2^(3 - step)
  alterparam trim = $&trial
  reset
  * 100 pS on every node, as in the vco bench, because the operating point
  * with the bias block fails at -40 C without it. reset drops the option,
  * so the power-up run has no shunts
  option rshunt=1e10
  tran 4p 4.6n 0 4p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=1n
  meas tran t_last when v(osc_p)=v(osc_n) rise=4 td=1n
  let f_run = 0
  if (t_first gt 0) and (t_last gt t_first)
    let f_run = 3/(t_last - t_first)
  end
  set f_run = "$&f_run"
  setplot $resplot
  destroy all
  let f_run = $f_run
  if f_run = 0
    let search_failed = search_failed + 1
  end
  let count[trial] = floor(f_run*160e-9/16)
  let counted[trial] = 1
  if count[trial] < 32
    let trim = trial
  end
  let f_ghz = f_run/1e9
  let c_run = count[trial]
  echo "note: search step, trim $&trial at $&f_ghz GHz, count $&c_run"
  let step = step + 1
end
let best = 99
let picked = 0
let code = 0
while code < 16
  if counted[code] = 1
    if abs(count[code] - 32) < best
      let best = abs(count[code] - 32)
      let picked = code
    end
  end
  let code = code + 1
end

* power-up run at the picked trim
alterparam search=0
alterparam trim = $&picked
reset

* the step limit is 6 ps. with 10 ps the deck stops with "timestep too small"
* about 6 ns after the gate opens, with the kit's self-heating on or switched
* off, and with 8 ps it stops at 111 ns at fast, during the bias start-up
tran 1p 318n 0 6p

let diff = v(clk_out_p) - v(clk_out_n)
let osc_diff = v(osc_p) - v(osc_n)

* release and gate times at the block pins
let failed = search_failed
let release = -1
let t_en_rise = -1
let t_en_fall = -1
meas tran release when v(clear)=0.6 fall=1
meas tran t_en_rise when v(out_en)=0.6 rise=1
meas tran t_en_fall when v(out_en)=0.6 fall=1
if release < 0
  let failed = failed + 1
end
if t_en_rise < 0
  let failed = failed + 1
end
if t_en_fall < 0
  let failed = failed + 1
end

* ring start and growth, and its swing and frequency over the 10 ns before release
let ring_start = -1
let ring_full = -1
let t_c0 = -1
let t_c1 = -1
let t_s0 = release - 10n
meas tran ring_start when osc_diff=0.1 rise=1
meas tran osc_top max osc_diff from=$&t_s0 to=$&release
meas tran osc_bottom min osc_diff from=$&t_s0 to=$&release
let full_level = 0.9*osc_top
meas tran ring_full when osc_diff=$&full_level rise=1
meas tran t_c0 when osc_diff=0 rise=1 td=$&t_s0
meas tran t_c1 when osc_diff=0 rise=11 td=$&t_s0
meas tran vmid_v find v(vmid) at=$&release
let period = (t_c1 - t_c0)/10
let osc_ghz = 1e-9/period
let osc_swing_mv = (osc_top - osc_bottom)*1e3/2
if (ring_start lt 0) or (ring_full lt 0) or (t_c0 lt 0) or (t_c1 lt 0)
  let failed = failed + 1
  let period = 1/3g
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

* every pulse at 0 V from the gate opening to 2 ns after it closes
let runts = 0
let pulses = 0
let shortest = 1
let win_stop = t_en_fall + 2n
let t_rise = -1
let td_now = t_en_rise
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

* disturbance of the closed output while the gate opens, from rest
let t_b0 = t_en_rise - 0.5n
let t_b1 = first_edge - 60p
meas tran rest avg diff from=$&t_b0 to=$&t_en_rise
meas tran bump max diff from=$&t_en_rise to=$&t_b1
let open_bump_mv = (bump - rest)*1e3

* the gate must cross while the oscillator is low: time from the falling
* oscillator edge to the gate's zero crossing, against half a period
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
let t_p0 = t_en_rise + 1.9n
let t_p1 = t_p0 + 10*period
let supply_power = -(v(vcc_blk)*i(vccb) + v(vdd_blk)*i(vddb))
meas tran power avg supply_power from=$&t_p0 to=$&t_p1
let power_mw = power*1e3

* largest vce of every npn13G2, the grounded emitters of the bias first,
* then the others as collector and emitter pairs
let hbt_vce_max_v = max(vecmax(v(xbias.node_a)), max(vecmax(v(xbias.node_c)), vecmax(v(xbias.sense))))
set worst = xbias
let hbt_count = 3
set hbt = ( xring.c1a tail1 xring.c1b tail1 xring.on1 xring.c1a xring.op1 xring.c1b vcc xring.fp1 vcc xring.fn1 )
set hbt = ( $hbt xring.c2a tail2 xring.c2b tail2 xring.on2 xring.c2a xring.op2 xring.c2b vcc xring.fp2 vcc xring.fn2 )
set hbt = ( $hbt xring.c3a tail3 xring.c3b tail3 osc_n xring.c3a osc_p xring.c3b vcc xring.fp3 vcc xring.fn3 )
set hbt = ( $hbt xring.vrep xring.rcm xring.rcm tailr )
set hbt = ( $hbt vcc xdiv.ck_p vcc xdiv.ck_n )
set hbt = ( $hbt xdiv.m_n xdiv.mt xdiv.m_p xdiv.mt xdiv.m_n xdiv.mh xdiv.m_p xdiv.mh xdiv.mt xdiv.mtail xdiv.mh xdiv.mtail )
set hbt = ( $hbt div_n xdiv.st div_p xdiv.st div_n xdiv.sh div_p xdiv.sh xdiv.st xdiv.stail xdiv.sh xdiv.stail )
set hbt = ( $hbt clk_out_n xob.top clk_out_p xob.top xob.top xob.tail )
set hbt = ( $hbt xrt.clock_n xrt.clock_tail xrt.clock_p xrt.clock_tail vcc_blk xrt.ck_p vcc_blk xrt.ck_n )
set hbt = ( $hbt xrt.m_n xrt.m_track xrt.m_p xrt.m_track xrt.m_n xrt.m_hold xrt.m_p xrt.m_hold )
set hbt = ( $hbt xrt.m_track xrt.master_tail xrt.m_hold xrt.master_tail )
set hbt = ( $hbt xrt.s_n xrt.s_track xrt.s_p xrt.s_track xrt.s_n xrt.s_hold xrt.s_p xrt.s_hold )
set hbt = ( $hbt xrt.s_track xrt.slave_tail xrt.s_hold xrt.slave_tail vcc_blk gate_p vcc_blk gate_n )
set hbt = ( $hbt tile_n tile_e tile_p tile_e )
let k = 1
while k lt $#hbt
  let j = k + 1
  set collector = $hbt[$&k]
  set emitter = $hbt[$&j]
  let vce = vecmax(v($collector) - v($emitter))
  if vce gt hbt_vce_max_v
    let hbt_vce_max_v = vce
    set worst = "$collector/$emitter"
  end
  let hbt_count = hbt_count + 1
  let k = k + 2
end

* npn13G2v, rated 2.5 V, printed apart
let vce_q4 = vecmax(v(clk_out_p) - v(xob.tail))
let vce_q4dummy = vecmax(v(clk_out_n) - v(xob.tail))
let vce_qmc = vecmax(v(xrt.m_p) - v(xrt.master_tail))
let vce_qsc = vecmax(v(xrt.s_p) - v(xrt.slave_tail))
let hbtv_vce_max_v = max(max(vce_q4, vce_q4dummy), max(vce_qmc, vce_qsc))

let first_edge_ns = first_edge*1e9
let release_ns = release*1e9
let ring_start_ns = ring_start*1e9
let ring_full_ns = ring_full*1e9
let shortest_ps = shortest*1e12
echo "trim_code = $&picked"
echo "ring_start_ns = $&ring_start_ns"
echo "ring_full_ns = $&ring_full_ns"
echo "osc_ghz = $&osc_ghz"
echo "osc_swing_mv = $&osc_swing_mv"
echo "vmid_v = $&vmid_v"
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
echo "hbt_count = $&hbt_count"
echo "hbt_vce_max_v = $&hbt_vce_max_v"
echo "hbt_vce_worst = $worst"
echo "hbtv_vce_max_v = $&hbtv_vce_max_v"
echo "measures_failed = $&failed"
.endc
.end
