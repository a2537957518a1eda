durabletileclock, settling run with the oscillator and dividers as a fitted model
.include header.spice
.include cells.spice
.include loop_params.spice

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* reference through 50 ohm with 50 ps edges, from t_switch on the late source, which carries the step
* in phase or in period
vref_early ref_early 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
vref_late ref_late 0 pulse(0 {vdd} {late_delay} 50p 50p {late_width} {late_period})
bref ref_src 0 v = time < {t_switch} ? v(ref_early) : v(ref_late)
rref ref_src ref_in 50

* transistor blocks as in analog/pll.sp
xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias
xrefbuf ref_in ref vdd 0 refbuf
xpfd ref div up upb dn dnb phase_ok vdd 0 pfd
xpump up upb dn dnb pen vctrl i_pump vdd vcc 0 pump
xvmidbuf vmid i_spare vmid_buf vdd vcc 0 vmidbuf
xfilter vctrl cz vmid_buf pre vdd 0 filter
xtcc vctrl cz vmid_buf pre i_tcc vdd vcc 0 tcc

* logic outputs, each through a kit buffer
xbuf_b0 b0 band0 vdd 0 sg13g2_buf_1
xbuf_b1 b1 band1 vdd 0 sg13g2_buf_1
xbuf_b2 b2 band2 vdd 0 sg13g2_buf_1
xbuf_b3 b3 band3 vdd 0 sg13g2_buf_1
xbuf_t0 t0 trim0 vdd 0 sg13g2_buf_1
xbuf_t1 t1 trim1 vdd 0 sg13g2_buf_1
xbuf_t2 t2 trim2 vdd 0 sg13g2_buf_1
xbuf_t3 t3 trim3 vdd 0 sg13g2_buf_1
xbuf_p0 pb0 p0 vdd 0 sg13g2_buf_1
xbuf_p1 pb1 p1 vdd 0 sg13g2_buf_1
xbuf_p2 pb2 p2 vdd 0 sg13g2_buf_1
xbuf_pre pre preset vdd 0 sg13g2_buf_2
xbuf_pen pen pump_en vdd 0 sg13g2_buf_1
xbuf_oen oen out_en vdd 0 sg13g2_buf_1
xbuf_clr clr clear vdd 0 sg13g2_buf_1

* logic inputs
xbuf_ref ref_logic ref vdd 0 sg13g2_buf_1
xbuf_div div_logic div vdd 0 sg13g2_buf_1
xbuf_pok phase_ok_logic phase_ok vdd 0 sg13g2_buf_1

* bias outputs of the modelled blocks and the gate, each into a diode load
xl_vi i_vi i_vi 0 0 sg13_lv_nmos w=2u l=2u
xl_ring i_ring i_ring 0 0 sg13_lv_nmos w=2u l=2u
xl_div2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=2u
xl_div23a i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=2u
xl_div23b i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=2u
xl_div23c i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=2u
xl_lvl i_lvl i_lvl 0 0 sg13_lv_nmos w=2u l=2u
xl_outbuf i_outbuf i_outbuf 0 0 sg13_lv_nmos w=2u l=2u
xl_retime i_retime i_retime 0 0 sg13_lv_nmos w=2u l=2u
coen oen 0 5f
cclr clr 0 5f

* estimated wire loads, as in analog/pll.sp
cw_vctrl vctrl 0 20f
cw_cz cz 0 10f
cw_ref ref 0 10f
cw_div div 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vmid vmid 0 20f
cw_vmid_buf vmid_buf 0 20f
cw_t0 t0 0 5f
cw_t1 t1 0 5f
cw_t2 t2 0 5f
cw_t3 t3 0 5f

* oscillator and divider model, the divided clock's phase in cycles on a 1 nf node
bcode_band band_code 0 v = u(v(b0) - vdd/2) + 2*u(v(b1) - vdd/2) + 4*u(v(b2) - vdd/2) + 8*u(v(b3) - vdd/2)
bcode_p p_code 0 v = u(v(pb0) - vdd/2) + 2*u(v(pb1) - vdd/2) + 4*u(v(pb2) - vdd/2)
bcode_trim trim_code 0 v = u(v(t0) - vdd/2) + 2*u(v(t1) - vdd/2) + 4*u(v(t2) - vdd/2) + 8*u(v(t3) - vdd/2)
biu iu_model 0 v = pwl(v(vctrl),
+ 0.25, {iu_a0}, 0.30, {iu_a1}, 0.35, {iu_a2}, 0.40, {iu_a3}, 0.45, {iu_a4}, 0.50, {iu_a5}, 0.55, {iu_a6},
+ 0.60, {iu_a7}, 0.65, {iu_a8}, 0.70, {iu_a9}, 0.75, {iu_a10}, 0.80, {iu_a11}, 0.85, {iu_a12},
+ 0.90, {iu_a13}, 0.95, {iu_a14})
bunits units 0 v = pwl(v(band_code),
+ 0, {bu0}, 1, {bu1}, 2, {bu2}, 3, {bu3}, 4, {bu4}, 5, {bu5}, 6, {bu6}, 7, {bu7},
+ 8, {bu8}, 9, {bu9}, 10, {bu10}, 11, {bu11}, 12, {bu12}, 13, {bu13}, 14, {bu14}, 15, {bu15})
bgain gain 0 v = pwl(v(trim_code),
+ 0, {tg0}, 1, {tg1}, 2, {tg2}, 3, {tg3}, 4, {tg4}, 5, {tg5}, 6, {tg6}, 7, {tg7},
+ 8, {tg8}, 9, {tg9}, 10, {tg10}, 11, {tg11}, 12, {tg12}, 13, {tg13}, 14, {tg14}, 15, {tg15})
* the ring's measured step at the preset band, a dead time and a lag, then two lags side by side, from vctrl to
* the frequency law; the line is matched and every stage is read through a buffer, so no stage loads another
tdead iu_model 0 iu_dead 0 z0=1k td={tune_delay}
rdead iu_dead 0 1k
bdead iu_held 0 v = v(iu_dead)
rlag iu_held iu_common 1k
clag iu_common 0 {tune_lag/1k}
bcommon iu_shared 0 v = v(iu_common)
rsecond iu_shared iu_second 1k
csecond iu_second 0 {tune_second/1k}
rthird iu_shared iu_third 1k
cthird iu_third 0 {tune_third/1k}
* the band's slope factor scales the exponent about the current at V_mid, as in the model
bfreq f_div 0 v = 1e-9*{scale_hz}*pwr(max(v(gain)*v(units)*{iu_mid}/1e-6, 1), {gamma})
+ *pwr(max(({tune_share}*v(iu_second) + (1 - {tune_share})*v(iu_third))/{iu_mid}, 1e-3), {gamma*slope_factor})
+ /(2*(8 + v(p_code)))
bphase 0 phase i = v(f_div)
cphase phase 0 1n
.ic v(phase)=0
bdiv div_model 0 v = {vdd}*(0.5 + 0.5*tanh(70*sin(2*pi*v(phase))))
rdiv div_model div 200

* logic held at its preset state by the deck, with the trim its search picks in the model and the band
* nearest n = 30 at that trim, p = 7 for n = 30, gate closed. preset stays on for the
* logic's 10 cycles from the operating point, then preset falls and pump_en rises on the same reference edge.
vband0 band0 0 {vdd*band_b0}
vband1 band1 0 {vdd*band_b1}
vband2 band2 0 {vdd*band_b2}
vband3 band3 0 {vdd*band_b3}
vtrim0 trim0 0 {vdd*trim_b0}
vtrim1 trim1 0 {vdd*trim_b1}
vtrim2 trim2 0 {vdd*trim_b2}
vtrim3 trim3 0 {vdd*trim_b3}
vp0 p0 0 {vdd}
vp1 p1 0 {vdd}
vp2 p2 0 {vdd}
vpreset preset 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
vpump_en pump_en 0 pwl(0 0 {release} 0 {release + 50p} {vdd})
vout_en out_en 0 0
vclear clear 0 {vdd}

* logic inputs, each an adc bridge
c_ref_logic ref_logic 0 2f
c_div_logic div_logic 0 2f
c_phase_ok_logic phase_ok_logic 0 2f

.include loop_saves.spice
.csparam shunt={shunt}
.tran 1p {stop} 0 {max_step}

.control
set num_threads=1
option method=trap
* the script retries with another shunt where the hbt self-heating network defeats the operating point
option rshunt=$&shunt
run
write settle.raw
.endc
.end
