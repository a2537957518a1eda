noise tune: ring with its V-to-I, band bank and bias, frequency at one trim and control voltage
.include header.spice
.include cells.spice
.include point.spice

* supplies, and a separate one for the output loads
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vload vload 0 {vcc}

* control voltage and codes
vctrl vctrl 0 {vctrl_v}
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
xring tail1 tail2 tail3 tailr i_ring osc_p osc_n vcc 0 ring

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

ikick osc_p 0 pulse(0 300u 20p 20p 20p 100p)
.option rshunt=1e12

.control
set num_threads=1
option method=trap
option sparse
tran 2p 4n 0 2p
let f_ring = 0
meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=2n
meas tran t_last when v(osc_p)=v(osc_n) rise=5 td=2n
if t_last > t_first
  let f_ring = 4/(t_last - t_first)
end
echo "f_ring = $&f_ring"
.endc
.end
