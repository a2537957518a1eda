phase-modulated 3 GHz clock with a 0.05 rad 100 MHz tone, written to pm_clock.raw by ngspice -b pm_clock.sp
* ngspice orders sffm as vo va fm mdi fc
vp p 0 sffm(2.35 0.15 100e6 0.05 3e9)
vn n 0 sffm(2.35 -0.15 100e6 0.05 3e9)
.control
set num_threads=1
tran 20p 50n 0 20p
let out = v(p) - v(n)
write pm_clock.raw out
.endc
.end
