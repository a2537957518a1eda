.include tuning.inc
vload vload 0 {vcc}

* band bits
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0

* ammeter on one stage tail
xbank iu band0 band1 band2 band3 tail1 tail2 tail3 tailr vdd vcc 0 bandbank
vtail tail1 tail1_ring 0
xring tail1_ring tail2 tail3 tailr i_ring osc_p osc_n vcc 0 ring

* divider input and the output buffer on each side, as in the oscillator bench
cl_p osc_p 0 30f
cl_n osc_n 0 30f
xql_p vload osc_p load_e 0 npn13G2 Nx=1
xql_n vload osc_n load_e 0 npn13G2 Nx=1
il load_e 0 1m

* the balanced ring needs one kick at every start
ikick osc_p 0 pulse(0 300u 20p 20p 20p 100p)

* the hbt self-heating network defeats the operating point at -40 and 125 C; 1 GOhm on every node cures it
.option rshunt=1e9
