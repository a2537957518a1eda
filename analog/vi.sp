.subckt vi vctrl vmid i_b trim0 trim1 trim2 trim3 iu vdd vcc vss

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
xmxb sb db xb vss sg13_hv_nmos w=7.8u l=2u ng=8 as=1.77p ad=1.48p ps=13.4u pd=10.8u              $ mirror input, 7.8 of 15.5 units
xmxc sb db xc vss sg13_hv_nmos w=7.7u l=2u ng=5 as=1.69p ad=1.69p ps=11.4u pd=11.4u              $ dropped by trim3, the step from 7 to 8 is then 9%
xcda da vss cap_cmim w=5u l=5u                                          $ 38 fF, loop compensation
xcdb db vss cap_cmim w=5u l=5u

* trimmed output mirror, ratio (9 + trim[2:0])/15.5, or (9 + trim[2:0])/7.8 with trim3
* every leg has a source switch twice its width, so the switch drop degenerates all legs alike
xmo po db xo vss sg13_hv_nmos w=9u l=2u ng=9 as=1.86p ad=1.86p ps=13.7u pd=13.7u                  $ 9 units of 1u/2u
xmo0 po db xo0 vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo1 po db xo1 vss sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmo2 po db xo2 vss sg13_hv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* source switches
* the trim bits are 1.2 V levels, so only lv nmos at the grounded end are switched, and
* an open leg leaves its source near db less a threshold
xsb xb vdd vss vss sg13_lv_nmos w=15.6u l=0.13u ng=4 as=4.13p ad=2.96p ps=25.5u pd=17.1u
xsc xc trim3n vss vss sg13_lv_nmos w=15.4u l=0.13u ng=5 as=3.39p ad=3.39p ps=20.7u pd=20.7u
xso xo vdd vss vss sg13_lv_nmos w=18u l=0.13u ng=6 as=4.32p ad=3.42p ps=26.9u pd=20.3u
xso0 xo0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xso1 xo1 trim1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xso2 xo2 trim2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xit3p trim3n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xit3n trim3n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos mirror to the band bank, 1 to 2
* iu is doubled into a bank diode of 2.2 units, because the diode's gm against the gates of
* every tail sets the pole of the tuning path (9 MHz at band 15 with 1.1 units)
xmpo po po vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmpi iu po vcc vcc sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u             $ up to 270 uA

* wire loads
cw1 iu vss 10f
cw2 sa vss 5f
cw3 sb vss 5f
cw4 trim3n vss 5f
.ends vi
