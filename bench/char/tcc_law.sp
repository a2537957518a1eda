tcc characterisation: compensator current against the branch difference
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias
xbpre preset 0 vdd 0 sg13g2_buf_2

vin vctrl 0 0.6
vcz cz 0 0.6
xtcc vctrl cz vmid preset i_tcc vdd vcc 0 tcc

* the fast node is forced from outside the cell and the slow node held at vctrl, as just after a step of
* vctrl, so the comparator sees a dc difference. the forcing sources override both rc branches
vdiff forced 0 0
bfast xtcc.fast 0 v = v(vctrl) + v(forced)
bslow xtcc.slow 0 v = v(vctrl)

.option rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vdiff -0.3 0.3 0.005
let difference = v(xtcc.fast) - v(xtcc.slow)
let current = i(vcz)
wrdata tcc_law.txt difference current
.endc
.end
