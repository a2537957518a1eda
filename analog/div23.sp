.subckt div23 clk_p clk_n modin_p modin_n p out_p out_n modout_p modout_n i_b vdd vcc vss

* bias
xmb i_b i_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ 20 uA reference, one unit of 2u/0.5u

* clock followers
xqf1 vcc clk_p ck_p vss npn13G2 Nx=1
xqf2 vcc clk_n ck_n vss npn13G2 Nx=1
xmf1 ck_p i_b vss vss sg13_lv_nmos w=6u l=0.5u ng=3 as=0.9p ad=0.9p ps=8u pd=8u         $ 3 units, 60 uA
xmf2 ck_n i_b vss vss sg13_lv_nmos w=6u l=0.5u ng=3 as=0.9p ad=0.9p ps=8u pd=8u
cwck1 ck_p vss 6f                                                                      $ clock wire to four latches
cwck2 ck_n vss 6f

* gate reference at mid-swing
* the hv cascode (gate on vdd) keeps vcc off the lv mirror, which sits at about 0.37 V like its diode
xrv vcc vref vss rppd w=0.5u l=16u                                                     $ 8.3 kohm, 165 mV at 20 uA
xmv1 vref vdd vref_s vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmv2 vref_s i_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcv vref vcc cap_cmim w=5u l=5u                                                        $ holds vref against kickback from the gate inputs

* swallow select, pb is vcc when p is low and 0.4 V below it when p is high
xrp vcc pb vss rppd w=0.5u l=39u                                                       $ 20 kohm at 20 uA
xmp1 pb p pb_s vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmp2 pb_s i_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* prescaler master, tracks while clk is low, d = not (out or q4)
xr11 vcc q1_p vss rppd w=1u l=8.9u                                                     $ 2.35 kohm, 320 mV at the 136 uA the mirror gives
xr12 vcc q1_n vss rppd w=1u l=8.9u
xq11 q1_p out_p t1 vss npn13G2 Nx=1
xq12 q1_p q4_p t1 vss npn13G2 Nx=1
xq13 q1_n vref t1 vss npn13G2 Nx=1
xq14 q1_n q1_p h1 vss npn13G2 Nx=1
xq15 q1_p q1_n h1 vss npn13G2 Nx=1
xq16 t1 ck_n tail1 vss npn13G2 Nx=1
xq17 h1 ck_p tail1 vss npn13G2 Nx=1
xm1 tail1 i_b vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=1.8p ad=1.8p ps=14.6u pd=14.6u   $ 6 units, 120 uA
cw11 q1_p vss 3f
cw12 q1_n vss 3f

* prescaler slave, tracks while clk is high
xr21 vcc out_p vss rppd w=1u l=8.9u
xr22 vcc out_n vss rppd w=1u l=8.9u
xq21 out_n q1_p t2 vss npn13G2 Nx=1
xq22 out_p q1_n t2 vss npn13G2 Nx=1
xq24 out_n out_p h2 vss npn13G2 Nx=1
xq25 out_p out_n h2 vss npn13G2 Nx=1
xq26 t2 ck_p tail2 vss npn13G2 Nx=1
xq27 h2 ck_n tail2 vss npn13G2 Nx=1
xm2 tail2 i_b vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=1.8p ad=1.8p ps=14.6u pd=14.6u
cw21 out_p vss 3f
cw22 out_n vss 3f

* end-of-cycle master, tracks while clk is low, d = modin and out
xr31 vcc modout_p vss rppd w=1u l=8.9u
xr32 vcc modout_n vss rppd w=1u l=8.9u
xq31 modout_p modin_n t3 vss npn13G2 Nx=1
xq32 modout_p out_n t3 vss npn13G2 Nx=1
xq33 modout_n vref t3 vss npn13G2 Nx=1
xq34 modout_n modout_p h3 vss npn13G2 Nx=1
xq35 modout_p modout_n h3 vss npn13G2 Nx=1
xq36 t3 ck_n tail3 vss npn13G2 Nx=1
xq37 h3 ck_p tail3 vss npn13G2 Nx=1
xm3 tail3 i_b vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=1.8p ad=1.8p ps=14.6u pd=14.6u
cw31 modout_p vss 3f
cw32 modout_n vss 3f

* end-of-cycle slave, tracks while clk is high, d = modout and p
xr41 vcc q4_p vss rppd w=1u l=8.9u
xr42 vcc q4_n vss rppd w=1u l=8.9u
xq41 q4_p modout_n t4 vss npn13G2 Nx=1
xq42 q4_p pb t4 vss npn13G2 Nx=1
xq43 q4_n vref t4 vss npn13G2 Nx=1
xq44 q4_n q4_p h4 vss npn13G2 Nx=1
xq45 q4_p q4_n h4 vss npn13G2 Nx=1
xq46 t4 ck_p tail4 vss npn13G2 Nx=1
xq47 h4 ck_n tail4 vss npn13G2 Nx=1
xm4 tail4 i_b vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=1.8p ad=1.8p ps=14.6u pd=14.6u
cw41 q4_p vss 3f
cw42 q4_n vss 3f
.ends div23
