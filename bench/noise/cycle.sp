noise cycle: ring with its V-to-I, band bank and bias frozen at one point of the cycle
.include header.spice
.include cells_frozen.spice
.include ring_probe.spice
.include point.spice

* supplies, and a separate one for the output loads
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vload vload 0 {vcc}

* lock point and codes
vctrl vctrl 0 dc {vctrl_v} ac 1
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vb3 b3 0 {band3*vdd}
vt0 t0 0 {trim0*vdd}
vt1 t1 0 {trim1*vdd}
vt2 t2 0 {trim2*vdd}
vt3 t3 0 {trim3*vdd}

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare vdd vcc 0 bias
xvi vctrl vmid i_vi t0 t1 t2 t3 iu vdd vcc 0 vi
xbank iu b0 b1 b2 b3 tail1 tail2 tail3 tailr vdd vcc 0 bandbank
xring tail1 tail2 tail3 tailr i_ring osc_p osc_n on1 op1 on2 op2 vcc 0 ring_probe

* receiver diodes on the bias pins of the other blocks
xndiv2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndiva i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndivb i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndivc i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlvl i_lvl i_lvl 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpump i_pump i_pump 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xntcc i_tcc i_tcc 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnout i_outbuf i_outbuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnret i_retime i_retime 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnspare i_spare i_spare 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvmid vmid 0 2p

* output loads as in the kick run
cl_p osc_p 0 30f
cl_n osc_n 0 30f
xql_p vload osc_p load_e 0 npn13G2 Nx=1
xql_n vload osc_n load_e 0 npn13G2 Nx=1
il load_e 0 1m

* stage outputs held at their values at this point of the cycle
vh_on1 on1_hold 0 {hold_on1}
vh_op1 op1_hold 0 {hold_op1}
vh_on2 on2_hold 0 {hold_on2}
vh_op2 op2_hold 0 {hold_op2}
vh_osc_n osc_n_hold 0 {hold_osc_n}
vh_osc_p osc_p_hold 0 {hold_osc_p}
ron1 on1 on1_hold 1e-3
rop1 op1 op1_hold 1e-3
ron2 on2 on2_hold 1e-3
rop2 op2 op2_hold 1e-3
rosc_n osc_n osc_n_hold 1e-3
rosc_p osc_p osc_p_hold 1e-3

* tail3 is shorted to ground for noise in the second analysis only; the capacitor leaves its bias alone,
* and the 1 GOhm gives its node a dc path
rtail tail3 tail3_short 1e12
vh_tail tail3_short tail3_cap 0
ctail tail3_cap 0 1
rtail_dc tail3_cap 0 1e9

* the held currents as voltages, 1 V per A
hout out_osc 0 vh_osc_p 1
htail out_tail 0 vh_tail 1

.option rshunt=1e12

.control
set num_threads=1
* klu gives wrong noise, so the sparse solver is used
option sparse
* the held state needs more newton steps than the default
option itl1=1000
set filetype=ascii

noise v(out_osc) vctrl dec 5 1e4 1e8 1
setplot previous
write cycle_out.raw

alter rtail = 1e-3
noise v(out_tail) vctrl dec 5 1e4 1e8 1
setplot previous
write cycle_tail.raw

* gain from vctrl to the held tail current at the noise points
ac dec 5 1e4 1e8
wrdata cycle_gain.txt i(vh_tail)
.endc
.end
