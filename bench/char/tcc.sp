tcc characterisation: transconductance, lag, branch time constants and offset
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias
xbpre preset 0 vdd 0 sg13g2_buf_2

vin vctrl 0 dc 0.6 ac 1

* cz held, so its current is the compensator output
vcz cz 0 0.6
xtcc vctrl cz vmid preset i_tcc vdd vcc 0 tcc

.option rshunt=1e9

.control
set num_threads=1
option method=trap

foreach vc 0.35 0.6 0.85
  alter vin dc = $vc
  alter vcz dc = $vc
  op
  let i_cz = vcz#branch
  echo "char offset $vc $&i_cz"
end
alter vin dc = 0.6
alter vcz dc = 0.6

ac dec 20 100k 1g
set wr_singlescale
set wr_vecnames
option numdgt=12
let in_re = real(v(vctrl))
let in_im = imag(v(vctrl))
let fast_re = real(v(xtcc.fast))
let fast_im = imag(v(xtcc.fast))
let slow_re = real(v(xtcc.slow))
let slow_im = imag(v(xtcc.slow))
let out_re = real(i(vcz))
let out_im = imag(i(vcz))
wrdata tcc_ac.txt in_re in_im fast_re fast_im slow_re slow_im out_re out_im
.endc
.end
