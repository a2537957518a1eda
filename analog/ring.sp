.subckt ring tail1 tail2 tail3 tailr i_b osc_p osc_n vcc vss

* bias
xmb i_b i_b vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u            $ 20 uA diode, long for matching
xmt atail i_b vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u          $ amplifier tail, 20 uA
xms vref i_b vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u           $ swing reference, 20 uA

* stage 1, inputs crossed for the odd inversion
xq1a c1a fn3 tail1 vss npn13G2 Nx=1                                 $ one emitter, 1.6 mA at the top band
xq1b c1b fp3 tail1 vss npn13G2 Nx=1
xq1c on1 vcc c1a vss npn13G2 Nx=1                                   $ cascode, keeps the pair near 1 V vce
xq1d op1 vcc c1b vss npn13G2 Nx=1
xr1a vcc on1 vss rppd w=2u l=8.3u                                   $ 1.1 kohm, so the replica holds the swing down to 0.3 mA of tail
xr1b vcc op1 vss rppd w=2u l=8.3u
xm1a on1 vg vcc vcc sg13_lv_pmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u       $ replica-set share of the load above the lowest tail
xm1b op1 vg vcc vcc sg13_lv_pmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xc1a on1 vcc cap_cmim w=15.3u l=15.3u                               $ 354 fF, about 0.14 GHz per tail unit
xc1b op1 vcc cap_cmim w=15.3u l=15.3u
xq1e vcc op1 fp1 vss npn13G2 Nx=1                                   $ follower, shifts the next pair below the cascode
xq1f vcc on1 fn1 vss npn13G2 Nx=1
xr1e fp1 vss vss rppd w=1u l=24u                                    $ 6.2 kohm, about 0.24 mA, so the follower keeps pace with its extracted wire
xr1f fn1 vss vss rppd w=1u l=24u

* stage 2
xq2a c2a fp1 tail2 vss npn13G2 Nx=1
xq2b c2b fn1 tail2 vss npn13G2 Nx=1
xq2c on2 vcc c2a vss npn13G2 Nx=1
xq2d op2 vcc c2b vss npn13G2 Nx=1
xr2a vcc on2 vss rppd w=2u l=8.3u
xr2b vcc op2 vss rppd w=2u l=8.3u
xm2a on2 vg vcc vcc sg13_lv_pmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xm2b op2 vg vcc vcc sg13_lv_pmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xc2a on2 vcc cap_cmim w=15.3u l=15.3u
xc2b op2 vcc cap_cmim w=15.3u l=15.3u
xq2e vcc op2 fp2 vss npn13G2 Nx=1
xq2f vcc on2 fn2 vss npn13G2 Nx=1
xr2e fp2 vss vss rppd w=1u l=24u
xr2f fn2 vss vss rppd w=1u l=24u

* stage 3, drives the outputs
xq3a c3a fp2 tail3 vss npn13G2 Nx=1
xq3b c3b fn2 tail3 vss npn13G2 Nx=1
xq3c osc_n vcc c3a vss npn13G2 Nx=1
xq3d osc_p vcc c3b vss npn13G2 Nx=1
xr3a vcc osc_n vss rppd w=2u l=8.3u
xr3b vcc osc_p vss rppd w=2u l=8.3u
xm3a osc_n vg vcc vcc sg13_lv_pmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xm3b osc_p vg vcc vcc sg13_lv_pmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u
xc3a osc_n vcc cap_cmim w=15.3u l=15.3u
xc3b osc_p vcc cap_cmim w=15.3u l=15.3u
xq3e vcc osc_p fp3 vss npn13G2 Nx=1
xq3f vcc osc_n fn3 vss npn13G2 Nx=1
xr3e fp3 vss vss rppd w=1u l=24u
xr3f fn3 vss vss rppd w=1u l=24u

* replica of one conducting half stage at a quarter of the tail
xqrc vrep vcc rcm vss npn13G2 Nx=1
xqrp rcm rcm tailr vss npn13G2 Nx=1                                 $ diode puts tailr near the stage tails
xrr vcc vrep vss rppd w=0.5u l=8.3u                                 $ quarter width, four times the load
xmr vrep vg vcc vcc sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.7u pd=15.7u     $ quarter of a load pmos

* swing amplifier, holds vrep at vref
xrref vcc vref vss rppd w=1u l=58u                                  $ 15 kohm at 20 uA, 300 mV
xma1 ad vrep atail vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u         $ hv, the pair sits near 2.2 V
xma2 vg vref atail vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xma3 ad ad vcc vcc sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xma4 vg ad vcc vcc sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcg vg vcc cap_cmim w=10u l=10u                                     $ dominant pole, and holds vg against the stage kicks

.ends ring
