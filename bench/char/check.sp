oscillator check: ring frequency at a lock point and through a small vctrl step
.include header.spice
.include cells.spice
.include oscillator.inc
.include trim.spice
.include band.spice
.csparam band_b0={band_b0} band_b1={band_b1} band_b2={band_b2} band_b3={band_b3} t_stop={t_stop} t_max={t_max}

.control
set num_threads=1
option method=trap

op
let vdd_on = v(vdd)
let level = band_b0*vdd_on
alter vb0 dc = $&level
let level = band_b1*vdd_on
alter vb1 dc = $&level
let level = band_b2*vdd_on
alter vb2 dc = $&level
let level = band_b3*vdd_on
alter vb3 dc = $&level

save v(osc_p) v(osc_n) v(vctrl)
* t_max holds 33 steps a cycle at the lock point (10 ps at 3 GHz); the runs read differences of frequency,
* which a step this size shifts alike, and at 4 ps the check alone cost more CPU than the CI budget has left
tran $&t_max $&t_stop 0 $&t_max
write check.raw
.endc
.end
