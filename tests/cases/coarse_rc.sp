coarse filter stand-in: a 16 kOhm, 100 pF low-pass fed after a 100 ns supply ramp, its bypass switch closed at 1 us in the second run
vsupply supply 0 pwl(0 0 100n 0.6)

* bias start, 10 ns after the ramp
rstart supply vmid 1k
cstart vmid 0 10p

* filter into a 1 MOhm load, its current through viu
rfilter supply gate 16k
sbypass supply gate byp 0 bypass_switch
.model bypass_switch sw vt=0.6 vh=0.1 ron=100 roff=1e12
cfilter gate 0 100p
viu gate load 0
rload load 0 1meg
vbyp byp 0 pwl(0 0 {t_bypass} 0 {t_bypass + 1n} {level})
.param t_bypass=1u level=0

.control
set num_threads=1
option method=trap
tran 1n 16u 0 10n
write coarse_low.raw i(viu) v(vmid)
alterparam level=1.2
reset
tran 0.1n 2u 0 1n
write coarse_high.raw i(viu) v(vmid)
.endc
.end
