divider characterisation: delay from the oscillator edge to the divided edge at N = 30
.include header.spice
.include cells.spice

.param fin=3e9
.param tedge={0.15/fin}

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vlogic vlogic 0 {vdd}

xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias

* p = 15 from kit buffers
xcode0 p0 vlogic vlogic 0 sg13g2_buf_1
xcode1 p1 vlogic vlogic 0 sg13g2_buf_1
xcode2 p2 vlogic vlogic 0 sg13g2_buf_1

* ring output, 300 mV below vcc through 100 ohm
vringp ring_p vcc pulse(0 -0.3 1.5n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
vringn ring_n vcc pulse(-0.3 0 1.5n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rringp ring_p osc_p 100
rringn ring_n osc_n 100

xdiv osc_p osc_n p0 p1 p2 div i_div2 i_div23a i_div23b i_div23c i_lvl vdd vcc 0 divchain

* pfd clock pin and logic input
xload1 load1 div vlogic 0 sg13g2_buf_1
xload2 load2 div vlogic 0 sg13g2_buf_1

.option rshunt=1e9

* the div2 master latch holds at t = 0, and its balance point can defeat the operating point at every
* shunt, so a retry sets its state while the operating point is found; the retry's state stopped the bias
* core's operating point at tt, so it is not the first try
*state .ic v(xdiv.xhalf.m_p)={vcc} v(xdiv.xhalf.m_n)={vcc-0.33}

.control
set num_threads=1
option method=trap
save v(osc_p) v(osc_n) v(xdiv.c1_p) v(xdiv.c1_n) v(xdiv.m1_p) v(xdiv.m1_n) v(div)
tran 1p 27n 0 5p
write divider.raw
.endc
.end
