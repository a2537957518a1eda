pump characterisation: charge of a lone up and a lone down pulse at three control voltages
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias

* 3 ns up pulse in the first cycle, 3 ns down pulse in the second, none in the third
vupin upin 0 pwl(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0)
vupbin upbin 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 5n 0 5.05n {vdd})
vdnin dnin 0 pwl(0 0 12n 0 12.05n {vdd} 15n {vdd} 15.05n 0)
vdnbin dnbin 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 15n 0 15.05n {vdd})
xbup up upin vdd 0 sg13g2_buf_2
xbupb upb upbin vdd 0 sg13g2_buf_2
xbdn dn dnin vdd 0 sg13g2_buf_2
xbdnb dnb dnbin vdd 0 sg13g2_buf_2
xben pump_en vdd vdd 0 sg13g2_buf_2

* vctrl held by a source, so its current is the pump current
vhold vctrl 0 0.6
xpump up upb dn dnb pump_en vctrl i_pump vdd vcc 0 pump

.option rshunt=1e9

.control
set num_threads=1
option method=trap
op
let vmid_v = v(vmid)
echo "char vmid $&vmid_v"

alter vhold dc = 0.35
tran 10p 30n 0 20p
write pump_035.raw v(up) v(dn) i(vhold)
alter vhold dc = 0.6
tran 10p 30n 0 20p
write pump_060.raw v(up) v(dn) i(vhold)
alter vhold dc = 0.85
tran 10p 30n 0 20p
write pump_085.raw v(up) v(dn) i(vhold)
.endc
.end
