.subckt bandbank iu b0 b1 b2 b3 tail1 tail2 tail3 tailr vdd vcc vss

* input diode
xmd iu iu vss vss sg13_lv_nmos w=44u l=1u ng=4 as=11.7p ad=8.36p ps=68.1u pd=45.5u              $ 2.2 units, so a unit carries 0.45 iu

* bit switches on the unit gates
* an open bit pulls its gates to vss, so the unit drains never carry a switch
xmi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ local inverter
xmi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms0n g0 b0 iu vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ transmission gate, dc only
xms0p g0 b0n iu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms0d g0 b0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1n g1 b1 iu vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1p g1 b1n iu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1d g1 b1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmi2p b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2n b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2n g2 b2 iu vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2p g2 b2n iu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2d g2 b2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmi3p b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi3n b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3n g3 b3 iu vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3p g3 b3n iu vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3d g3 b3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage tails, 10 fixed units plus 1, 2, 4 and 8
xmtail1f tail1 iu vss vss sg13_lv_nmos w=200u l=1u ng=20 as=41p ad=38p ps=228u pd=208u    $ 20u/1u units, past the knee above 0.2 V
xmtail10 tail1 g0 vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u    $ b0 weight 1
xmtail11 tail1 g1 vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xmtail12 tail1 g2 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xmtail13a tail1 g3 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u    $ b3 weight 8, two halves
xmtail13b tail1 g3 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

xmtail2f tail2 iu vss vss sg13_lv_nmos w=200u l=1u ng=20 as=41p ad=38p ps=228u pd=208u
xmtail20 tail2 g0 vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xmtail21 tail2 g1 vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xmtail22 tail2 g2 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xmtail23a tail2 g3 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xmtail23b tail2 g3 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

xmtail3f tail3 iu vss vss sg13_lv_nmos w=200u l=1u ng=20 as=41p ad=38p ps=228u pd=208u
xmtail30 tail3 g0 vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xmtail31 tail3 g1 vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xmtail32 tail3 g2 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xmtail33a tail3 g3 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xmtail33b tail3 g3 vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* replica tail, quarter units
xmtailrf tailr iu vss vss sg13_lv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u    $ 5u/1u, a quarter unit
xmtailr0 tailr g0 vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmtailr1 tailr g1 vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmtailr2 tailr g2 vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmtailr3a tailr g3 vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmtailr3b tailr g3 vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

.ends bandbank
