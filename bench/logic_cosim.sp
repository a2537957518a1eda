logic_cosim: control logic in d_cosim, outputs through kit buffers

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vcc=2.5
.options method=trap

* dlopen() takes this name unchanged and searches LD_LIBRARY_PATH for it, so run
* the deck with LD_LIBRARY_PATH pointing at build/logic of the project
.model logic_model d_cosim simulation="pll_logic_cosim.so"
+ delay=150p

vdd vdd 0 {vdd}
vss vss 0 0

* clocks, divided clock 300 ps behind the reference
vclk_ref a_clk_ref vss pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vclk_div a_clk_div vss pulse(0 {vdd} 5.3n 50p 50p 4.95n 10n)
vphase_ok a_phase_ok vss {vdd}

* d_cosim starts every output at 0 and Verilator sees no reset edge at time 0,
* so the outputs take their reset values only at the first reference edge (5 ns)
vrst_n a_rst_n vss pwl(0 0 52n 0 52.05n {vdd})

* writes change on falling reference edges: n = 30 (0x1e) at 105 ns, then
* start with override and band 12 (0xc3) at 115 ns
vwr_en a_wr_en vss pwl(0 0 100n 0 100.05n {vdd} 120n {vdd} 120.05n 0)
vaddr a_addr vss pwl(0 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0)
vwdata7 a_wdata7 vss pwl(0 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0)
vwdata6 a_wdata6 vss pwl(0 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0)
vwdata5 a_wdata5 vss 0
vwdata4 a_wdata4 vss pwl(0 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0)
vwdata3 a_wdata3 vss pwl(0 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0)
vwdata2 a_wdata2 vss pwl(0 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0)
vwdata1 a_wdata1 vss pwl(0 0 100n 0 100.05n {vdd} 120n {vdd} 120.05n 0)
vwdata0 a_wdata0 vss pwl(0 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0)

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ainputs [a_wdata7 a_wdata6 a_wdata5 a_wdata4 a_wdata3 a_wdata2 a_wdata1 a_wdata0
+ a_addr a_wr_en a_rst_n a_phase_ok a_clk_div a_clk_ref]
+ [wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ addr wr_en rst_n phase_ok clk_div clk_ref] to_digital

* the first node of each vector is its most significant bit
acore [wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ addr wr_en rst_n phase_ok clk_div clk_ref]
+ [d_coarse_bypass d_trim3 d_trim2 d_trim1 d_trim0 d_cal_failed d_loss_of_lock d_lock d_clear d_out_en d_pump_en d_preset
+ d_p2 d_p1 d_p0 d_band3 d_band2 d_band1 d_band0] logic_model

.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p
aoutputs [d_coarse_bypass d_trim3 d_trim2 d_trim1 d_trim0
+ d_cal_failed d_loss_of_lock d_lock d_clear d_out_en d_pump_en d_preset
+ d_p2 d_p1 d_p0 d_band3 d_band2 d_band1 d_band0]
+ [u_coarse_bypass u_trim3 u_trim2 u_trim1 u_trim0 u_cal_failed u_loss_of_lock u_lock u_clear u_out_en u_pump_en u_preset
+ u_p2 u_p1 u_p0 u_band3 u_band2 u_band1 u_band0] to_analog

* one kit buffer an output, loaded by the block pin and its wire (estimated)
xbuf_coarse_bypass coarse_bypass u_coarse_bypass vdd vss sg13g2_buf_1
xbuf_trim3 trim3 u_trim3 vdd vss sg13g2_buf_1
xbuf_trim2 trim2 u_trim2 vdd vss sg13g2_buf_1
xbuf_trim1 trim1 u_trim1 vdd vss sg13g2_buf_1
xbuf_trim0 trim0 u_trim0 vdd vss sg13g2_buf_1
xbuf_cal_failed cal_failed u_cal_failed vdd vss sg13g2_buf_1
xbuf_loss_of_lock loss_of_lock u_loss_of_lock vdd vss sg13g2_buf_1
xbuf_lock lock u_lock vdd vss sg13g2_buf_1
xbuf_clear clear u_clear vdd vss sg13g2_buf_1
xbuf_out_en out_en u_out_en vdd vss sg13g2_buf_1
xbuf_pump_en pump_en u_pump_en vdd vss sg13g2_buf_1
xbuf_preset preset u_preset vdd vss sg13g2_buf_1
xbuf_p2 p2 u_p2 vdd vss sg13g2_buf_1
xbuf_p1 p1 u_p1 vdd vss sg13g2_buf_1
xbuf_p0 p0 u_p0 vdd vss sg13g2_buf_1
xbuf_band3 band3 u_band3 vdd vss sg13g2_buf_1
xbuf_band2 band2 u_band2 vdd vss sg13g2_buf_1
xbuf_band1 band1 u_band1 vdd vss sg13g2_buf_1
xbuf_band0 band0 u_band0 vdd vss sg13g2_buf_1
cl_coarse_bypass coarse_bypass vss 5f
cl_trim3 trim3 vss 5f
cl_trim2 trim2 vss 5f
cl_trim1 trim1 vss 5f
cl_trim0 trim0 vss 5f
cl_cal_failed cal_failed vss 5f
cl_loss_of_lock loss_of_lock vss 5f
cl_lock lock vss 5f
cl_clear clear vss 5f
cl_out_en out_en vss 5f
cl_pump_en pump_en vss 5f
cl_preset preset vss 5f
cl_p2 p2 vss 5f
cl_p1 p1 vss 5f
cl_p0 p0 vss 5f
cl_band3 band3 vss 5f
cl_band2 band2 vss 5f
cl_band1 band1 vss 5f
cl_band0 band0 vss 5f

.control
set num_threads=1
* a maximum step of 20 ps stopped this run at 140 ns with "timestep too small"
* (10, 30 ps and 1 ns ran through), so the step is bounded at 1 ns
tran 1n 5u

* a failed measure keeps the old value, so each starts at -1 and is checked
let half = v(vdd)[0] / 2
let t_preset = -1
let t_pump_en = -1
let t_lock = -1
let t_out_en = -1
let t_clear = -1
let t_bypass = -1
let v_reset_bypass = -1
let v_reset_preset = -1
let v_reset_clear = -1
let v_reset_out_en = -1
let v_reset_pump_en = -1
meas tran t_preset when v(preset)=half fall=1
meas tran t_pump_en when v(pump_en)=half rise=1
meas tran t_lock when v(lock)=half rise=1
meas tran t_out_en when v(out_en)=half rise=1
meas tran t_clear when v(clear)=half fall=1
meas tran t_bypass when v(coarse_bypass)=half fall=1
meas tran v_reset_bypass find v(coarse_bypass) at=40n
meas tran v_reset_preset find v(preset) at=40n
meas tran v_reset_clear find v(clear) at=40n
meas tran v_reset_out_en find v(out_en) at=40n
meas tran v_reset_pump_en find v(pump_en) at=40n

let end_levels = vector(13)
let end_levels[0] = v(p2)[length(time) - 1]
let end_levels[1] = v(p1)[length(time) - 1]
let end_levels[2] = v(p0)[length(time) - 1]
let end_levels[3] = v(band3)[length(time) - 1]
let end_levels[4] = v(band2)[length(time) - 1]
let end_levels[5] = v(band1)[length(time) - 1]
let end_levels[6] = v(band0)[length(time) - 1]
let end_levels[7] = v(loss_of_lock)[length(time) - 1]
let end_levels[8] = v(cal_failed)[length(time) - 1]
let end_levels[9] = v(trim3)[length(time) - 1]
let end_levels[10] = v(trim2)[length(time) - 1]
let end_levels[11] = v(trim1)[length(time) - 1]
let end_levels[12] = v(trim0)[length(time) - 1]
let end_bits = end_levels gt half

let preset_release_ns = t_preset * 1e9
let pump_en_ns = t_pump_en * 1e9
let lock_ns = t_lock * 1e9
let out_en_ns = t_out_en * 1e9
let clear_release_ns = t_clear * 1e9
let bypass_fall_ns = t_bypass * 1e9
let preset_after_start_ns = preset_release_ns - 115
let p_bits = 4 * end_bits[0] + 2 * end_bits[1] + end_bits[2]
let band_code = 8 * end_bits[3] + 4 * end_bits[4] + 2 * end_bits[5] + end_bits[6]
let loss_of_lock_end = end_bits[7]
let cal_failed_end = end_bits[8]
let trim_code = 8 * end_bits[9] + 4 * end_bits[10] + 2 * end_bits[11] + end_bits[12]

let measure_failures = (t_preset le 0) + (t_pump_en le 0) + (t_lock le 0)
let measure_failures = measure_failures + (t_out_en le 0) + (t_clear le 0)
let measure_failures = measure_failures + (v_reset_preset lt 0) + (v_reset_clear lt 0)
let measure_failures = measure_failures + (v_reset_out_en lt 0) + (v_reset_pump_en lt 0)
let measure_failures = measure_failures + (t_bypass le 0) + (v_reset_bypass lt 0)
let sim_end_ns = time[length(time) - 1] * 1e9
let measure_failures = measure_failures + (sim_end_ns lt 4999)
let reset_faults = (v_reset_preset lt half) + (v_reset_clear lt half)
let reset_faults = reset_faults + (v_reset_out_en gt half) + (v_reset_pump_en gt half)
let reset_faults = reset_faults + (v_reset_bypass lt half)

print preset_release_ns pump_en_ns lock_ns out_en_ns clear_release_ns bypass_fall_ns
print preset_after_start_ns p_bits band_code trim_code loss_of_lock_end cal_failed_end
print sim_end_ns reset_faults measure_failures
.endc

.end
