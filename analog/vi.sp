.subckt vi vctrl vmid i_b iu vcc vss

* bias mirrors
xmb i_b i_b vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                $ 20 uA diode
xmk pref i_b vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp pref pref vcc vcc sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u            $ 20 uA
xmpa sa pref vcc vcc sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u             $ 80 uA into each follower node
xmpb sb pref vcc vcc sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
xmka da i_b vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                $ 20 uA follower current
xmkb db i_b vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* input followers at constant current, so vctrl - vmid lands across rv
xm1 da vctrl sa sa sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u               $ 80 um2 for flicker and offset
xm2 db vmid sb sb sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xrv sa sb vss rppd w=1u l=103.5u                                           $ rv 26.7 kohm, sets alpha

* shunt devices close the follower loops
xmxa sa da vss vss sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u               $ 60 uA plus or minus the rv current
xmxb sb db vss vss sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xcda da vss cap_cmim w=5u l=5u                                          $ 38 fF, loop compensation
xcdb db vss cap_cmim w=5u l=5u

* output copy of the vmid-side shunt current
xmo po db vss vss sg13_hv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u                $ matches xmxb, drains both near 1.5 V
xmpo po po vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmpi iu po vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* wire loads
cw1 iu vss 10f
cw2 sa vss 5f
cw3 sb vss 5f
.ends vi
