durabletileclock, ten reference cycles on the whole transistor deck from lock
.include header.spice
.include cells.spice
* cells.spice comes with selft=0 and each hbt's own temperature rise as dtemp, because with self-heating on
* ngspice stops with "timestep too small" a few ns after the gate opens
.include loop_params.spice

* supplies of the ip, and a separate one for the tile's clock buffer
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vload vccl 0 {vcc}

* reference through 50 ohm with 50 ps edges, low until first_ref
vref ref_src 0 pulse(0 {vdd} {first_ref} 50p 50p 4.95n 10n)
rref ref_src ref_in 50

xpll ref_in clk_out_p clk_out_n band0 band1 band2 band3 trim0 trim1 trim2 trim3 p0 p1 p2 preset pump_en
+ out_en clear ref_logic div_logic phase_ok_logic vdd vcc 0 pll

* logic held at its lock state by the deck: band and trim of the settling run, P = 15, preset off, pump and
* gate on later
vband0 band0 0 {vdd*band_b0}
vband1 band1 0 {vdd*band_b1}
vband2 band2 0 {vdd*band_b2}
vband3 band3 0 {vdd*band_b3}
vtrim0 trim0 0 {vdd*trim_b0}
vtrim1 trim1 0 {vdd*trim_b1}
vtrim2 trim2 0 {vdd*trim_b2}
vtrim3 trim3 0 {vdd*trim_b3}
vp0 p0 0 {vdd}
vp1 p1 0 {vdd}
vp2 p2 0 {vdd}
vpreset preset 0 0
* the gate opens once the ring has full swing, because the retime flop has no operating point with it open;
* a run that starts from a state with the gate already open keeps it open (gate_start = 1)
vout_en out_en 0 pwl(0 {vdd*gate_start} {gate_open} {vdd*gate_start} {gate_open + 50p} {vdd})
vclear clear 0 pwl(0 {vdd*(1 - gate_start)} {gate_open} {vdd*(1 - gate_start)} {gate_open + 50p} 0)
vpump_en pump_en 0 pwl(0 0 {pump_on} 0 {pump_on + 50p} {vdd})

* logic inputs, each an adc bridge
c_ref_logic ref_logic 0 2f
c_div_logic div_logic 0 2f
c_phase_ok_logic phase_ok_logic 0 2f

* tile clock buffer, an npn13G2 pair with a 1 mA tail and 50 fF of wire per side
cwire_p clk_out_p 0 50f
cwire_n clk_out_n 0 50f
xload_p load_n clk_out_p load_e 0 npn13G2 Nx=2 selft={load_selft} dtemp={load_dtemp_p}
xload_n load_p clk_out_n load_e 0 npn13G2 Nx=2 selft={load_selft} dtemp={load_dtemp_n}
rload_p vccl load_p 300
rload_n vccl load_n 300
iload load_e 0 1m

* held while the operating point is found and released at the start: the ring's output pair and the div2
* master latch one swing apart in the first runs, every node of the run before in the later ones
.include loop_hold.spice

* filter and tcc start at the lock point and float in holdover until pump_on
.ic v(xpll.vctrl)={vlock} v(xpll.cz)={vlock} v(xpll.xtcc.fast)={vlock} v(xpll.xtcc.slow)={vlock}

.include loop_saves.spice
.csparam shunt={shunt}
.tran 1p {stop} {keep_from} {max_step}

.control
set num_threads=1
option method=trap
* the script retries with another shunt where the hbt self-heating network defeats the operating point
option rshunt=$&shunt
run
write ten.raw
.endc
.end
