pfd characterisation: reset pulse with aligned edges, pump as the load
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias

* reference and divided clock through 50 ohm with 50 ps edges, the same buffer on each
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
vdiv div_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rdiv div_src div_in 50
xdivbuf div_in div vdd 0 refbuf

xpfd ref div up upb dn dnb phase_ok vdd 0 pfd
vhold vctrl 0 0.6
venable pump_en 0 {vdd}
xpump up upb dn dnb pump_en vctrl i_pump vdd vcc 0 pump

.option rshunt=1e9

.control
set num_threads=1
option method=trap
save v(ref) v(div) v(up) v(dn)
tran 5p 42n 0 20p
write pfd.raw
.endc
.end
