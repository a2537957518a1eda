hbt walker deck with resistor stand-ins for the kit devices, written to hbt_deck.raw by ngspice -b hbt_deck.sp
.global vss
.subckt npn13G2 c b e bn params: nx=1
rce c e 10k
rbe b e 10k
.ends
.subckt npn13G2v c b e bn params: nx=1
rce c e 10k
rbe b e 10k
.ends
.include hbt_cells.sp
vcc vcc 0 2.5
vss vss 0 0
vin a 0 pulse(0 1 1n 1n 1n 3n 10n)
xfirst a b vcc stage
xsecond b c vcc stage gain=2
xq0 a vcc 0 vss npn13G2
.control
set num_threads=1
* save lines as save_lines writes them, plus the input
save v(a) v(b) v(c) v(vcc) v(xfirst.inner) v(xfirst.sink) v(xsecond.inner) v(xsecond.sink)
tran 1n 10n
write hbt_deck.raw
.endc
.end
