.subckt tcc vctrl cz vmid preset i_b vdd vcc vss

* fast and slow branches
xrf vctrl fast vss rppd w=1u l=19u $ 5 kohm
xcf fast vss cap_cmim w=20u l=20u $ 0.6 pF, tau_f near 3 ns with the gate load
xrs vctrl slow vss rppd w=1u l=194.3u $ 50 kohm, same sheet as rz
xcs1 slow vss cap_cmim w=57.5u l=57.5u $ 2 x 5 pF, tau_s = 0.5 us
xcs2 slow vss cap_cmim w=57.5u l=57.5u
cslow slow vss 15f $ wire load

* preset to vmid
xinvn presetb preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xinvp presetb preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xtfn fast preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ about 300 ohm with xtfp
xtfp fast presetb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xtsn slow preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as xtfn
xtsp slow presetb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* bias
xmb0 i_b i_b vss vss sg13_lv_nmos w=32u l=8u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 8 units of 4u/8u, 2.5 uA each
xmb1 ptb i_b vss vss sg13_lv_nmos w=32u l=8u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 20 uA into xmpb
xmpb ptb ptb vcc vcc sg13_hv_pmos w=40u l=4u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 8 units of 5u/4u

* comparator, slow side a, fast side b
* each input device keeps 10 uA, so its source follows its gate and the
* whole difference lands on xrg; the shunt devices carry 17.5 uA -/+ the signal
xmta sa ptb vcc vcc sg13_hv_pmos w=55u l=4u ng=11 as=11.2p ad=11.2p ps=64.5u pd=64.5u $ 11 units, 27.5 uA
xmtb sb ptb vcc vcc sg13_hv_pmos w=55u l=4u ng=11 as=11.2p ad=11.2p ps=64.5u pd=64.5u $ same as xmta
xm1a da slow sa sa sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244u pd=204u $ 400 um2 for a 0.32 mV pair sigma
xm1b db fast sb sb sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244u pd=204u $ same as xm1a
xmka da i_b vss vss sg13_lv_nmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ 4 units, 10 uA
xfa ga da vss ga sg13_lv_pmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ wide, keeps da near 0.45 v
xmfa ga ptb vcc vcc sg13_hv_pmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u $ 40 uA, sets the follower pole above the loop
xcda da vss cap_cmim w=14.1u l=14.1u $ 300 ff, loop compensation
xmkb db i_b vss vss sg13_lv_nmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ same as xmka
xfb gb db vss gb sg13_lv_pmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ same as xfa
xmfb gb ptb vcc vcc sg13_hv_pmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u $ same as xmfa
xcdb db vss cap_cmim w=14.1u l=14.1u $ same as xcda
xm2a sa ga vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ long for matching with xm3a
xm2b sb gb vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ same as xm2a
xrg sa sb vss rppd w=2u l=19.6u $ g = 2/r = 0.7 mS
csa sa vss 20f $ wire load
csb sb vss 20f $ wire load

* output, slow side sinks from cz, fast side sources through the pmos mirror
xm3a cz ga vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ copy of xm2a
xm3b po gb vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ copy of xm2b
xmpo1 po po vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ long for matching
xmpo2 cz po vcc vcc sg13_hv_pmos w=39u l=2u ng=4 as=10.3p ad=7.41p ps=60.6u pd=40.5u $ 1 um narrower, cancels the drain-voltage error of xm3a and xmpo2
ccz cz vss 20f $ wire load to the filter
.ends

