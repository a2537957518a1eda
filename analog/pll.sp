* durabletileclock, the analog core around the logic
.subckt pll ref_in clk_out_p clk_out_n band0 band1 band2 band3 trim0 trim1 trim2 trim3 p0 p1 p2 preset pump_en
+ out_en clear ref_logic div_logic phase_ok_logic vdd vcc vss

* logic outputs, each through a kit buffer
xbuf_b0 b0 band0 vdd vss sg13g2_buf_1
xbuf_b1 b1 band1 vdd vss sg13g2_buf_1
xbuf_b2 b2 band2 vdd vss sg13g2_buf_1
xbuf_b3 b3 band3 vdd vss sg13g2_buf_1
xbuf_t0 t0 trim0 vdd vss sg13g2_buf_1
xbuf_t1 t1 trim1 vdd vss sg13g2_buf_1
xbuf_t2 t2 trim2 vdd vss sg13g2_buf_1
xbuf_t3 t3 trim3 vdd vss sg13g2_buf_1
xbuf_p0 pb0 p0 vdd vss sg13g2_buf_1
xbuf_p1 pb1 p1 vdd vss sg13g2_buf_1
xbuf_p2 pb2 p2 vdd vss sg13g2_buf_1
xbuf_pre pre preset vdd vss sg13g2_buf_2
xbuf_pen pen pump_en vdd vss sg13g2_buf_1
xbuf_oen oen out_en vdd vss sg13g2_buf_1
xbuf_clr clr clear vdd vss sg13g2_buf_1

* bias
xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc vss bias
xvmidbuf vmid i_spare vmid_buf vdd vcc vss vmidbuf

* reference path
xrefbuf ref_in ref vdd vss refbuf

* oscillator
xvi vctrl vmid i_vi t0 t1 t2 t3 iu vdd vcc vss vi
xbank iu b0 b1 b2 b3 tail1 tail2 tail3 tailr vdd vcc vss bandbank
xring tail1 tail2 tail3 tailr i_ring osc_p osc_n vcc vss ring

* feedback divider
xdiv osc_p osc_n pb0 pb1 pb2 div i_div2 i_div23a i_div23b i_div23c i_lvl vdd vcc vss divchain

* phase detector, pump, filter, compensator
xpfd ref div up upb dn dnb phase_ok vdd vss pfd
xpump up upb dn dnb pen vctrl i_pump vdd vcc vss pump
xfilter vctrl cz vmid_buf pre vdd vss filter
xtcc vctrl cz vmid_buf pre i_tcc vdd vcc vss tcc

* gated output
xretime osc_p osc_n oen clr gate_p gate_n i_retime vdd vcc vss retime
xoutbuf osc_p osc_n gate_p gate_n clk_out_p clk_out_n i_outbuf vcc vss outbuf

* logic inputs
xbuf_ref ref_logic ref vdd vss sg13g2_buf_1
xbuf_div div_logic div vdd vss sg13g2_buf_1
xbuf_pok phase_ok_logic phase_ok vdd vss sg13g2_buf_1

* estimated wire loads between blocks
cw_osc_p osc_p vss 15f
cw_osc_n osc_n vss 15f
cw_vctrl vctrl vss 20f
cw_cz cz vss 10f
cw_ref ref vss 10f
cw_div div vss 10f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_gate_p gate_p vss 10f
cw_gate_n gate_n vss 10f
cw_vmid vmid vss 20f
cw_vmid_buf vmid_buf vss 20f
cw_t0 t0 vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
cw_iu iu vss 10f
.ends pll
