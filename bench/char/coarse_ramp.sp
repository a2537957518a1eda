coarse filter settling after a supply ramp, bypass held at the level the stimulus sets
.include header.spice
.include cells.spice
.include tuning.inc
.include trim.spice

vtails tails 0 1
xbank iu 0 0 0 0 tails tails tails tails vdd vcc 0 bandbank

.option rshunt=1e9

.control
set num_threads=1
option method=trap
save i(viu) v(vmid) v(vdd) v(bypass)
tran 1n 16u 0 2n
write coarse.raw
.endc
.end
