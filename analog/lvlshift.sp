.subckt lvlshift in_p in_n out i_b vdd vcc vss

* bias
xmb i_b i_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ 20 uA reference, one unit of 2u/0.5u

* input followers
* a further 0.4 V drop in a resistor keeps the pair out of saturation, since the hv pmos diodes sit 1.25 V below vcc
xqf1 vcc in_p g_p vss npn13G2 Nx=1
xqf2 vcc in_n g_n vss npn13G2 Nx=1
xrf1 g_p f_p vss rppd w=0.5u l=17u                                                     $ 8.8 kohm
xrf2 g_n f_n vss rppd w=0.5u l=17u
xcf1 g_p f_p cap_cmim w=4u l=4u                                                        $ speed-up, 24 fF against about 10 fF at the base
xcf2 g_n f_n cap_cmim w=4u l=4u
xmf1 f_p i_b vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u      $ 2 units, 40 uA
xmf2 f_n i_b vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u

* steering pair into hv pmos diodes on vcc
* an idle diode lets its collector rise to about 0.55 V below vcc, so the pair is npn13G2v (rated 2.5 V)
xq1 d_p f_p e vss npn13G2v Nx=1
xq2 d_n f_n e vss npn13G2v Nx=1
xmt e i_b vss vss sg13_lv_nmos w=20u l=0.5u ng=10 as=3p ad=3p ps=24u pd=24u          $ 10 units, 200 uA
xmd1 d_p d_p vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=1.6p ad=1.2p ps=10u pd=5.6u
xmd2 d_n d_n vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=1.6p ad=1.2p ps=10u pd=5.6u

* current into a resistor to vss gives a ground-referred copy of the input
* i_ref times an rppd resistor is flat over temperature, so its high level stays near 0.9 V
xmo x d_p vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=1.6p ad=1.2p ps=10u pd=5.6u
xrx x vss vss rppd w=0.5u l=8.3u                                                       $ 4.4 kohm
cwx x vss 4f                                                                           $ wire from the vcc block to the inverters

* inverters on vdd
xn1 y x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ narrow pmos lowers the trip point for the 0.9 V input
xn2 z y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 z y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn3 w z vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 w z vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn4 out w vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.4p ad=0.68p ps=2.8u pd=5.36u
xp4 out w vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.6p ad=1.02p ps=3.8u pd=6.68u
.ends lvlshift
