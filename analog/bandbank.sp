.subckt bandbank iu b0 b1 b2 b3 tail1 tail2 tail3 tailr vdd vcc vss

* input diode
xmd iu iu vss vss sg13_lv_nmos w=77.5u l=1u ng=31 as=15.1p ad=15.1p ps=92.08u pd=92.08u ; 15.5 units, near 1 ma with 0.27 v of overdrive, its size puts the picked trim mid range

* bit switches on the unit gates
* an open bit pulls its gates to vss, so the unit drains never carry a switch
xmi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; local inverter
xmi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms0n g0 b0 iu vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; transmission gate, wide because its resistance against the gates is a pole of the tuning path
xms0p g0 b0n iu vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
xms0d g0 b0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1n g1 b1 iu vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; in proportion to the bit
xms1p g1 b1n iu vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u
xms1d g1 b1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmi2p b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2n b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2n g2 b2 iu vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u
xms2p g2 b2n iu vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u
xms2d g2 b2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmi3p b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi3n b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3n g3 b3 iu vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.38p ad=6.38p ps=40.38u pd=40.38u
xms3p g3 b3n iu vdd sg13_lv_pmos w=32u l=0.13u ng=16 as=6.38p ad=6.38p ps=40.38u pd=40.38u
xms3d g3 b3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage tails, 10 fixed units plus 1, 2, 4 and 8, units of 5u/1u
xmtail1f tail1 iu vss vss sg13_lv_nmos w=50u l=1u ng=20 as=9.875p ad=9.875p ps=60.4u pd=60.4u ; 5u/1u units at the diode density, saturated above 0.3 v
xmtail10 tail1 g0 vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u ; b0 weight 1
xmtail11 tail1 g1 vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.275p ad=2.275p ps=14.32u pd=14.32u
xmtail12 tail1 g2 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u
xmtail13a tail1 g3 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u ; b3 weight 8, two halves
xmtail13b tail1 g3 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u

xmtail2f tail2 iu vss vss sg13_lv_nmos w=50u l=1u ng=20 as=9.875p ad=9.875p ps=60.4u pd=60.4u
xmtail20 tail2 g0 vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u
xmtail21 tail2 g1 vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.275p ad=2.275p ps=14.32u pd=14.32u
xmtail22 tail2 g2 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u
xmtail23a tail2 g3 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u
xmtail23b tail2 g3 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u

xmtail3f tail3 iu vss vss sg13_lv_nmos w=50u l=1u ng=20 as=9.875p ad=9.875p ps=60.4u pd=60.4u
xmtail30 tail3 g0 vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u
xmtail31 tail3 g1 vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.275p ad=2.275p ps=14.32u pd=14.32u
xmtail32 tail3 g2 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u
xmtail33a tail3 g3 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u
xmtail33b tail3 g3 vss vss sg13_lv_nmos w=20u l=1u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u

* replica tail, every leg half of the stage leg
xmtailrf tailr iu vss vss sg13_lv_nmos w=25u l=1u ng=10 as=5.125p ad=5.125p ps=31.6u pd=31.6u ; half the fingers of xmtail1f
xmtailr0 tailr g0 vss vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmtailr1 tailr g1 vss vss sg13_lv_nmos w=5u l=1u ng=2 as=1.325p ad=1.325p ps=8.56u pd=8.56u
xmtailr2 tailr g2 vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.275p ad=2.275p ps=14.32u pd=14.32u
xmtailr3a tailr g3 vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.275p ad=2.275p ps=14.32u pd=14.32u
xmtailr3b tailr g3 vss vss sg13_lv_nmos w=10u l=1u ng=4 as=2.275p ad=2.275p ps=14.32u pd=14.32u

* wire loads
cw0 iu vss 20f
cw1 g0 vss 20f
cw2 g1 vss 20f
cw3 g2 vss 20f
cw4 g3 vss 20f
.ends bandbank
