* supplies, control voltage and bypass come from the deck's stimulus
.include stimulus.inc

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias

* trim bits
vt0 trim0 0 {trim0_v}
vt1 trim1 0 {trim1_v}
vt2 trim2 0 {trim2_v}
vt3 trim3 0 {trim3_v}

* ammeter on the v-to-i output
xvi vctrl vmid i_vi trim0 trim1 trim2 trim3 iu_vi vdd vcc 0 vi
viu iu_vi iu 0
