* two levels of cells for the hbt walker tests
.subckt Pair inp inn outp outn tail vcc
XQ1 outp inp tail vss npn13G2 Nx=1   ; left side
xq2 outn inn tail vss
+ npn13G2 Nx = 1 $ right side
r1 vcc outp 2k
r2 vcc outn 1k
.ends pair

.subckt stage in out vcc params: gain=1
xpair in 0 out inner sink vcc PAIR
* xq9 out in sink vss npn13G2
xq3 vcc in sink gnd npn13g2v
rload inner 0 {gain * 3k}
rtail sink 0 500
.ends
