.subckt div2 in_p in_n out_p out_n i_b vcc vss

* bias
xmb i_b i_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     $ 20 uA reference, one unit of 2u/0.5u

* clock followers, so the ring sees only two bases
xqf1 vcc in_p ck_p vss npn13G2 Nx=1
xqf2 vcc in_n ck_n vss npn13G2 Nx=1
xmf1 ck_p i_b vss vss sg13_lv_nmos w=10u l=0.5u ng=5 as=1.5p ad=1.5p ps=12u pd=12u      $ 5 units, 100 uA
xmf2 ck_n i_b vss vss sg13_lv_nmos w=10u l=0.5u ng=5 as=1.5p ad=1.5p ps=12u pd=12u
cwck1 ck_p vss 5f                                                                      $ clock wire to both latches
cwck2 ck_n vss 5f

* master latch, tracks while in_p is low
xrm1 vcc m_p vss rppd w=1u l=2.57u                                                     $ 730 ohm, 330 mV at the 450 uA the mirror gives
xrm2 vcc m_n vss rppd w=1u l=2.57u
xqm1 m_n out_n mt vss npn13G2 Nx=1                                                       $ d = not q of the slave
xqm2 m_p out_p mt vss npn13G2 Nx=1
xqm3 m_n m_p mh vss npn13G2 Nx=1
xqm4 m_p m_n mh vss npn13G2 Nx=1
xqm5 mt ck_n mtail vss npn13G2 Nx=1
xqm6 mh ck_p mtail vss npn13G2 Nx=1
xmm mtail i_b vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=6p ad=6p ps=48u pd=48u       $ 20 units, 400 uA
cwm1 m_p vss 3f
cwm2 m_n vss 3f

* slave latch, tracks while in_p is high, so out follows the rising edge of in_p
xrs1 vcc out_p vss rppd w=1u l=2.57u
xrs2 vcc out_n vss rppd w=1u l=2.57u
xqs1 out_n m_p st vss npn13G2 Nx=1
xqs2 out_p m_n st vss npn13G2 Nx=1
xqs3 out_n out_p sh vss npn13G2 Nx=1
xqs4 out_p out_n sh vss npn13G2 Nx=1
xqs5 st ck_p stail vss npn13G2 Nx=1
xqs6 sh ck_n stail vss npn13G2 Nx=1
xms stail i_b vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=6p ad=6p ps=48u pd=48u
cws1 out_p vss 3f
cws2 out_n vss 3f
.ends div2
