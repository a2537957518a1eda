divider and pulse, written to divider_binary.raw and divider_ascii.raw by ngspice -b divider.sp
vin in 0 pulse(0 1 2n 1n 1n 4n 10n)
r1 in mid 1k
r2 mid 0 3k
.control
set num_threads=1
tran 1n 20n
set filetype=binary
write divider_binary.raw v(in) v(mid) i(vin)
set filetype=ascii
write divider_ascii.raw v(in) v(mid) i(vin)
.endc
.end
