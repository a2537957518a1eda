noise loop blocks: pump with both sources on and the TCC, with vctrl and cz held at the lock point
.include header.spice
.include cells.spice
.include point.spice

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* both pump sources steered into vctrl, as during the reset pulse at lock
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
ven pump_en 0 {vdd}
vpre preset 0 0

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare vdd vcc 0 bias
xpump up upb dn dnb pump_en vctrl_p i_pump vdd vcc 0 pump
xtcc vctrl_t cz vmid preset i_tcc vdd vcc 0 tcc

* receiver diodes on the bias pins of the other blocks
xnvi i_vi i_vi 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnring i_ring i_ring 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xndiv2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndiva i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndivb i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndivc i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlvl i_lvl i_lvl 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnout i_outbuf i_outbuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnret i_retime i_retime 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnspare i_spare i_spare 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvmid vmid 0 2p

* vctrl and cz held at the lock point; the held currents come out as voltages, 1 V per A
vhp vctrl_p 0 dc {vctrl_v} ac 1
vht vctrl_t 0 {vctrl_v}
vhz cz 0 dc {vctrl_v} ac 1
hpump out_pump 0 vhp 1
htcc out_tcc 0 vhz 1

.control
set num_threads=1
* klu gives wrong noise, so the sparse solver is used
option sparse
set filetype=ascii
noise v(out_pump) vhp dec 1 1e4 1e7 1
setplot previous
write loop_pump.raw
noise v(out_tcc) vhz dec 1 1e4 1e7 1
setplot previous
write loop_tcc.raw
.endc
.end
