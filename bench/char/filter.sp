filter characterisation: preset settling from both rails and the filter admittance
.include header.spice
.include cells.spice

.param vstart=0

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias
xvmidbuf vmid i_spare vmid_buf vdd vcc 0 vmidbuf

* preset rises at 2 ns through the kit buffer that drives it in the core
vpre prein 0 pulse(0 {vdd} 2n 50p 50p 2u 4u)
xbpre preset prein vdd 0 sg13g2_buf_2
vpoff poff 0 0
xbpoff preset_off poff vdd 0 sg13g2_buf_2

* every preset node starts at vstart, the pump in holdover
xfilter vctrl cz vmid_buf preset vdd 0 filter
xtcc vctrl cz vmid_buf preset i_tcc vdd vcc 0 tcc
xpump up upb dn dnb pump_off vctrl i_pump vdd vcc 0 pump
xbup up poff vdd 0 sg13g2_buf_2
xbupb upb vdd vdd 0 sg13g2_buf_2
xbdn dn poff vdd 0 sg13g2_buf_2
xbdnb dnb vdd vdd 0 sg13g2_buf_2
xben pump_off poff vdd 0 sg13g2_buf_2
.ic v(vctrl)={vstart} v(cz)={vstart} v(xtcc.fast)={vstart} v(xtcc.slow)={vstart}

* a second filter, preset off, for its admittance
vac fac 0 dc 0.6 ac 1
xfac fac czac vmid_buf preset_off vdd 0 filter

.option rshunt=1e9

.control
set num_threads=1
option method=trap

ac dec 20 10k 2g
set wr_singlescale
set wr_vecnames
option numdgt=12
let in_re = real(v(fac))
let in_im = imag(v(fac))
let i_re = real(i(vac))
let i_im = imag(i(vac))
wrdata filter_ac.txt in_re in_im i_re i_im

tran 100p 1u 0 1n
write preset_low.raw v(vctrl) v(cz) v(xtcc.fast) v(xtcc.slow) v(preset) v(vmid_buf)
alterparam vstart=1.2
reset
tran 100p 1u 0 1n
write preset_high.raw v(vctrl) v(cz) v(xtcc.fast) v(xtcc.slow) v(preset) v(vmid_buf)
.endc
.end
