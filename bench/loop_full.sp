durabletileclock, whole transistor loop from reset through lock and the gate opening
.include header.spice
.include cells.spice
* cells.spice comes with self-heating off and each hbt's dtemp from the operating point of loop_ten.sp
.include loop_params.spice

* supplies of the ip, and a separate one for the tile's clock buffer
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vload vccl 0 {vcc}

* reference through 50 ohm with 50 ps edges, 1 ns later from t_switch on
vref_early ref_early 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
vref_late ref_late 0 pulse(0 {vdd} {phase_step} 50p 50p 4.95n 10n)
bref ref_src 0 v = time < {t_switch} ? v(ref_early) : v(ref_late)
rref ref_src ref_in 50

xpll ref_in clk_out_p clk_out_n band0 band1 band2 band3 trim0 trim1 trim2 trim3 p0 p1 p2 preset pump_en
+ out_en clear ref_logic div_logic phase_ok_logic vdd vcc 0 pll

* logic through d_cosim, found on LD_LIBRARY_PATH
vrst_n rst_n 0 pwl(0 0 25n 0 25.03n {vdd})
vwr_en wr_en 0 pwl(0 0 45n 0 45.03n {vdd} 55n {vdd} 55.03n 0 65n 0 65.03n {vdd} 75n {vdd} 75.03n 0)
vaddr addr 0 pwl(0 0 65n 0 65.03n {vdd} 75n {vdd} 75.03n 0)
vwdata0 wdata0 0 pwl(0 0 65n 0 65.03n {vdd} 75n {vdd} 75.03n 0)
vwdata1 wdata1 0 pwl(0 0 45n 0 45.03n {vdd} 75n {vdd} 75.03n 0)
vwdata2 wdata2 0 pwl(0 0 45n 0 45.03n {vdd} 55n {vdd} 55.03n 0)
vwdata3 wdata3 0 pwl(0 0 45n 0 45.03n {vdd} 55n {vdd} 55.03n 0)
vwdata4 wdata4 0 pwl(0 0 45n 0 45.03n {vdd} 55n {vdd} 55.03n 0 65n 0 65.03n {vdd*band_b0} 75n {vdd*band_b0} 75.03n 0)
vwdata5 wdata5 0 pwl(0 0 65n 0 65.03n {vdd*band_b1} 75n {vdd*band_b1} 75.03n 0)
vwdata6 wdata6 0 pwl(0 0 65n 0 65.03n {vdd*band_b2} 75n {vdd*band_b2} 75.03n 0)
vwdata7 wdata7 0 pwl(0 0 65n 0 65.03n {vdd*band_b3} 75n {vdd*band_b3} 75.03n 0)

.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ainputs [wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 addr wr_en rst_n phase_ok_logic div_logic ref_logic]
+ [d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_addr d_wr_en d_rst_n d_phase_ok d_div d_ref]
+ to_digital
acore [d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_addr d_wr_en d_rst_n d_phase_ok d_div d_ref]
+ [d_coarse_bypass d_trim3 d_trim2 d_trim1 d_trim0 d_cal_failed d_loss_of_lock d_lock d_clear d_out_en d_pump_en d_preset d_p2 d_p1 d_p0
+ d_band3 d_band2 d_band1 d_band0] logic_model
.model logic_model d_cosim(simulation="pll_logic_cosim.so" delay=150p)
aoutputs [d_coarse_bypass d_trim3 d_trim2 d_trim1 d_trim0 d_cal_failed d_loss_of_lock d_lock d_clear d_out_en d_pump_en d_preset d_p2 d_p1
+ d_p0 d_band3 d_band2 d_band1 d_band0]
+ [coarse_bypass trim3 trim2 trim1 trim0 cal_failed loss_of_lock lock clear out_en pump_en preset p2 p1 p0 band3 band2 band1 band0]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
c_coarse_bypass coarse_bypass 0 2f
c_cal_failed cal_failed 0 2f
c_loss_of_lock loss_of_lock 0 2f
c_lock lock 0 2f

* tile clock buffer, an npn13G2 pair with a 1 mA tail and 50 fF of wire per side
cwire_p clk_out_p 0 50f
cwire_n clk_out_n 0 50f
xload_p load_n clk_out_p load_e 0 npn13G2 Nx=2 selft={load_selft} dtemp={load_dtemp_p}
xload_n load_p clk_out_n load_e 0 npn13G2 Nx=2 selft={load_selft} dtemp={load_dtemp_n}
rload_p vccl load_p 300
rload_n vccl load_n 300
iload load_e 0 1m

* every node of the ip at the ten-cycle deck's operating point, the ring's output pair one swing apart, while
* the operating point is found
.include loop_hold.spice

.include loop_saves.spice
.csparam shunt={shunt}
.tran 1p {stop} 0 {max_step}

.control
set num_threads=1
option method=trap
* the script retries with another shunt where the hbt self-heating network defeats the operating point
option rshunt=$&shunt
run
write full.raw
* the logic's pins as it saw them, for a replay of the logic with its inner state
eprvcd d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_addr d_wr_en d_rst_n d_phase_ok d_div d_ref d_lock d_loss_of_lock d_cal_failed d_out_en d_pump_en d_preset d_clear > full.vcd
.endc
.end
