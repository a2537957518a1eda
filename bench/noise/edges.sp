noise edges: reference buffer and divider level shift at their switching points
.include header.spice
.include cells.spice

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* reference through 50 Ohm, as the loop bench drives it
vref ref_src ref_set dc 0 ac 1
rref ref_src ref_in 50
xrefbuf ref_in ref_out vdd 0 refbuf
* pfd flop, delay chain and logic buffer on the output
cref ref_out 0 15f

* level shift driven by a cml pair around vcc less half its 320 mV swing
vcm cm 0 {vcc - 0.16}
vdiv in_p div_set dc 0 ac 1
ediv in_n cm cm in_p 1

* each input is set so that its output sits at half of vdd; the 1e6 s filter opens the loop above 1 uHz
ehalf half 0 vdd 0 0.5
eref_err ref_err 0 half ref_out 100
rref_err ref_err ref_lp 1e6
cref_err ref_lp 0 1
eref_set ref_set 0 ref_lp 0 1
ediv_err div_err 0 half div 1
rdiv_err div_err div_lp 1e6
cdiv_err div_lp 0 1
ediv_set div_set cm div_lp 0 1
xshift in_p in_n div i_lvl vdd vcc 0 lvlshift
* pfd flop and logic buffer on the output
cdiv div 0 10f

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare vdd vcc 0 bias
xnvi i_vi i_vi 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnring i_ring i_ring 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xndiv2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndiva i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndivb i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndivc i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpump i_pump i_pump 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xntcc i_tcc i_tcc 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnout i_outbuf i_outbuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnret i_retime i_retime 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnspare i_spare i_spare 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvmid vmid 0 2p

.control
set num_threads=1
* klu gives wrong noise, so the sparse solver is used
option sparse
set filetype=ascii
op
print v(ref_out) v(div) v(ref_in) v(in_p)-v(in_n)
noise v(ref_out) vref dec 10 1e5 3e10
setplot previous
write edges_ref.raw
noise v(div) vdiv dec 10 1e5 3e10
setplot previous
write edges_div.raw
.endc
.end
