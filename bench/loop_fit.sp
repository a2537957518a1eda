durabletileclock, oscillator fit for the loop's settling run
.include header.spice
.include cells.spice
.include loop_params.spice

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vload vccl 0 {vcc}

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias

* unused bias outputs sink into diode loads
xl1 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=2u
xl2 i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=2u
xl3 i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=2u
xl4 i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=2u
xl5 i_lvl i_lvl 0 0 sg13_lv_nmos w=2u l=2u
xl6 i_pump i_pump 0 0 sg13_lv_nmos w=2u l=2u
xl7 i_tcc i_tcc 0 0 sg13_lv_nmos w=2u l=2u
xl8 i_outbuf i_outbuf 0 0 sg13_lv_nmos w=2u l=2u
xl9 i_retime i_retime 0 0 sg13_lv_nmos w=2u l=2u
xl10 i_spare i_spare 0 0 sg13_lv_nmos w=2u l=2u

* control voltage through the filter's own 1.5 kohm
vctl vctl_src 0 0.6
rctl vctl_src vctrl 1.5k

xvi vctrl vmid i_vi iu vcc 0 vi
vmeter iu iu_bank 0
xbank iu_bank b0 b1 b2 b3 tail1 tail2 tail3 tailr vdd vcc 0 bandbank
xring tail1 tail2 tail3 tailr i_ring osc_p osc_n vcc 0 ring
vb0 b0 0 {vdd*(band - 2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}

* ring load: the divide-by-2 input, retime and output buffer bases and their wire
cl_p osc_p 0 45f
cl_n osc_n 0 45f
xql_p vccl osc_p load_e 0 npn13G2 Nx=2
xql_n vccl osc_n load_e 0 npn13G2 Nx=2
il load_e 0 2m

ikick osc_p 0 pulse(0 300u 20p 20p 20p 100p)

.control
set num_threads=1
option method=trap
option rshunt=1e10

op
let vmid_v = v(vmid)
echo "fit_vmid $&vmid_v"
dc vctl 0.25 0.95 0.05
wrdata fit_iu.txt i(vmeter)

foreach vc 0.35 0.5 0.6 0.7 0.85
  alter vctl dc = $vc
  tran 2p 6n 0 4p
  meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=2n
  meas tran t_last when v(osc_p)=v(osc_n) rise=7 td=2n
  let f_hz = 6/(t_last - t_first)
  let v_set = v(vctrl)[length(v(vctrl)) - 1]
  echo "fit_point $vc $&v_set $&f_hz"
  destroy all
end
.endc
.end
