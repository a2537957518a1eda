.subckt vi vctrl i_b trim0 trim1 trim2 trim3 bypass iu vdd vcc vss

* coarse reference and its filter
xcd i_b i_b cs0 vss sg13_hv_nmos w=24u l=2u ng=6 as=5.16p ad=5.16p ps=30.58u pd=30.58u ; 20 ua diode, 48 um2 for flicker
xcrd cs0 vss vss rppd w=1u l=77.55u ; 20 kohm, 0.4 v and gm r of 3.2 to 4.1
xcrf i_b gf vss rppd w=1u l=2062u ; 530 kohm, 94 khz with the gf capacitance
* the filter capacitance is mostly gates, because i_b alone charges it while bypass is high
xccf gf vss cap_cmim w=25.7u l=25.7u ; 1 pf, with 2.2 pf of gates on gf a 3.2 pf filter and kt/c of 36 uv
* bypass holds xcsw on while the bias starts, so gf follows i_b
xcsw i_b bypn gf i_b sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gf sits above 1.2 v, so a gate at vdd keeps it off, small for little charge on gf
xcsd gf bypass gf i_b sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of xcsw on the opposite phase takes back its channel charge
xcbp bypn bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, minimum size
xcbn bypn bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* coarse current
xcm sum gf cs1 vss sg13_hv_nmos w=144u l=2u ng=36 as=27.96p ad=27.96p ps=162u pd=162u ; six units, 120 ua, 80% of the trimmed mirror input at vmid
xcrm cs1 vss vss rppd w=6u l=77.55u ; a sixth of xcrd

* fine path bias from the filtered line
xfn gp gf fs0 vss sg13_hv_nmos w=24u l=2u ng=6 as=5.16p ad=5.16p ps=30.58u pd=30.58u ; copy of xcd into the pmos diode
xfrn fs0 vss vss rppd w=1u l=77.55u ; as xcrd
xfpd gp gp fp0 vcc sg13_hv_pmos w=64u l=2u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u ; 20 ua diode, wide for headroom under the follower nodes
xfrpd vcc fp0 vss rppd w=1u l=69.77u ; 18 kohm, 0.36 v and gm r of 2.6 to 3.5
xfpa sa gp fpa vcc sg13_hv_pmos w=192u l=2u ng=24 as=37.68p ad=37.68p ps=209.4u pd=209.4u ; three units, 60 ua into each follower node
xfrpa vcc fpa vss rppd w=3u l=69.77u ; a third of xfrpd
xfpb sb gp fpb vcc sg13_hv_pmos w=192u l=2u ng=24 as=37.68p ad=37.68p ps=209.4u pd=209.4u ; as xfpa
xfrpb vcc fpb vss rppd w=3u l=69.77u ; as xfrpa
xfka da gf fka vss sg13_hv_nmos w=36u l=2u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; 1.5 units, 30 ua through each follower
xfrka fka vss vss rppd w=1.5u l=77.55u ; xcrd over 1.5
xfkb db gf fkb vss sg13_hv_nmos w=36u l=2u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; as xfka
xfrkb fkb vss vss rppd w=1.5u l=77.55u ; as xfrka
* the follower nodes reach gp through xfpa and xfpb, so gp gets a capacitor of its own
xfcgp gp vcc cap_cmim w=20u l=20u ; 0.6 pf, small to let gp follow the bias start

* vmid, i_ref times 30 kohm as in the bias block
xfpm vm gp fpm vcc sg13_hv_pmos w=64u l=2u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u ; copy of xfpd
xfrpm vcc fpm vss rppd w=1u l=69.77u ; as xfrpd
xfrm vm vss vss rppd w=1u l=116.5u ; 30 kohm, 0.6 v
xfcm vm vss cap_cmim w=36u l=36u ; 2 pf, 2.6 mhz with xfrm

* followers at constant current, so vctrl - vm lands across xfrv
xf1 da vctrl sa sa sg13_hv_pmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; 40 um2, a larger gate lowers the loop pole and a wider one the headroom of xfxa
xf2 db vm sb sb sg13_hv_pmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; matches xf1
xfrv sa sb vss rppd w=1u l=41.25u ; 10.7 kohm, g_f is 0.57 /v of the 150 ua input at vmid

* shunts close the follower loops, xfo copies xfxb into sum
xfxa sa da fxa vss sg13_hv_nmos w=32u l=0.5u ng=4 as=7.28p ad=7.28p ps=41.82u pd=41.82u ; 30 ua plus or minus the xfrv current, short for a fast loop
xfrxa fxa vss vss rppd w=1u l=26.96u ; 7 kohm, gm r of 2.8 to 4
xfxb sb db fxb vss sg13_hv_nmos w=32u l=0.5u ng=4 as=7.28p ad=7.28p ps=41.82u pd=41.82u ; as xfxa
xfrxb fxb vss vss rppd w=1u l=26.96u ; as xfrxa
xfo sum db fxo vss sg13_hv_nmos w=32u l=0.5u ng=4 as=7.28p ad=7.28p ps=41.82u pd=41.82u ; fine current, 30 ua and 20% of the input at vmid
xfrxo fxo vss vss rppd w=1u l=26.96u ; as xfrxa

* trimmed mirror, sum of coarse and fine into the bank diode
* ratio (9 + trim[2:0])/2.9 units, 1.93 times that with trim3. every leg has a resistor and a
* source switch in proportion to its width, so the legs are degenerated alike. trim3 adds output
* legs rather than dropping input width, which would double the input drop and starve xcm.
xcf vdd sum gt vss npn13G2 Nx=1 ; follower, keeps the 0.5 pf of gates off sum, collector on vdd for a vce of 0.3 to 0.8 v
xcrk gt vss vss rppd w=1u l=58.09u ; 15 kohm, 27 to 62 ua
xcpi sum gt cpspi vcc sg13_hv_pmos w=31.27u l=0.45u ng=6 as=6.722p ad=6.722p ps=39.06u pd=39.06u ; input, 2.9 units, 150 ua
xcrpi cprpi cpspi vss rppd w=2.895u l=46.42u ; 12 kohm a unit, 0.62 v and gm r of 2.8 to 3.2
xcspi cprpi vss vcc vcc sg13_hv_pmos w=62.53u l=0.45u ng=6 as=13.44p ad=13.44p ps=75.53u pd=75.53u ; always on, twice the leg width, matches the trimmed legs
xcpo iu gt cpspo vcc sg13_hv_pmos w=97.2u l=0.45u ng=18 as=19.28p ad=19.28p ps=109.7u pd=109.7u ; 9 units of 10.8u/0.45u, 52 ua a unit at trim 7 and vmid
xcrpo cprpo cpspo vss rppd w=9u l=46.42u ; in proportion to the leg
xcspo cprpo vss vcc vcc sg13_hv_pmos w=194.4u l=0.45u ng=18 as=38.56p ad=38.56p ps=212.3u pd=212.3u ; twice the leg width
xcp0 iu gt cpsp0 vcc sg13_hv_pmos w=10.8u l=0.45u ng=2 as=2.862p ad=2.862p ps=17.26u pd=17.26u ; trim bit weight
xcrp0 cprp0 cpsp0 vss rppd w=1u l=46.42u ; in proportion to the leg
xcsp0 cprp0 g0 vcc vcc sg13_hv_pmos w=21.6u l=0.45u ng=2 as=5.724p ad=5.724p ps=33.46u pd=33.46u ; twice the leg width
xcp1 iu gt cpsp1 vcc sg13_hv_pmos w=21.6u l=0.45u ng=4 as=4.914p ad=4.914p ps=28.82u pd=28.82u ; trim bit weight
xcrp1 cprp1 cpsp1 vss rppd w=2u l=46.42u ; in proportion to the leg
xcsp1 cprp1 g1 vcc vcc sg13_hv_pmos w=43.2u l=0.45u ng=4 as=9.828p ad=9.828p ps=55.82u pd=55.82u ; twice the leg width
xcp2 iu gt cpsp2 vcc sg13_hv_pmos w=43.2u l=0.45u ng=8 as=9.018p ad=9.018p ps=51.94u pd=51.94u ; trim bit weight
xcrp2 cprp2 cpsp2 vss rppd w=4u l=46.42u ; in proportion to the leg
xcsp2 cprp2 g2 vcc vcc sg13_hv_pmos w=86.4u l=0.45u ng=8 as=18.04p ad=18.04p ps=100.5u pd=100.5u ; twice the leg width
xcqo iu gt cpsqo vcc sg13_hv_pmos w=90.4u l=0.45u ng=17 as=17.97p ad=17.97p ps=102.5u pd=102.5u ; with trim3, 0.93 of each leg above
xcrqo cprqo cpsqo vss rppd w=8.37u l=46.42u ; in proportion to the leg
xcsqo cprqo g3 vcc vcc sg13_hv_pmos w=180.8u l=0.45u ng=17 as=35.95p ad=35.95p ps=198.2u pd=198.2u ; twice the leg width
xcq0 iu gt cpsq0 vcc sg13_hv_pmos w=10.04u l=0.45u ng=2 as=2.662p ad=2.662p ps=16.13u pd=16.13u ; 0.93 of the bit weight
xcrq0 cprq0 cpsq0 vss rppd w=0.93u l=46.42u ; in proportion to the leg
xcsq0 cprq0 h0 vcc vcc sg13_hv_pmos w=20.09u l=0.45u ng=2 as=5.323p ad=5.323p ps=31.19u pd=31.19u ; twice the leg width
xcq1 iu gt cpsq1 vcc sg13_hv_pmos w=20.09u l=0.45u ng=4 as=4.57p ad=4.57p ps=26.93u pd=26.93u ; 0.93 of the bit weight
xcrq1 cprq1 cpsq1 vss rppd w=1.86u l=46.42u ; in proportion to the leg
xcsq1 cprq1 h1 vcc vcc sg13_hv_pmos w=40.18u l=0.45u ng=4 as=9.14p ad=9.14p ps=52.04u pd=52.04u ; twice the leg width
xcq2 iu gt cpsq2 vcc sg13_hv_pmos w=40.18u l=0.45u ng=7 as=8.494p ad=8.494p ps=48.88u pd=48.88u ; 0.93 of the bit weight
xcrq2 cprq2 cpsq2 vss rppd w=3.72u l=46.42u ; in proportion to the leg
xcsq2 cprq2 h2 vcc vcc sg13_hv_pmos w=80.35u l=0.45u ng=7 as=16.99p ad=16.99p ps=94.79u pd=94.79u ; twice the leg width

* level shift of the trim bits to vcc, g is low while its bit is high, h while trim3 and its bit are
xci0p t0n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, minimum size
xci0n t0n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcl0a g0 trim0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls down against the cross-coupled pmos
xcl0b g0n t0n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl0c g0 g0n vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and weak, so the nmos wins
xcl0d g0n g0 vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci1p t1n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, minimum size
xci1n t1n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcl1a g1 trim1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls down against the cross-coupled pmos
xcl1b g1n t1n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl1c g1 g1n vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and weak, so the nmos wins
xcl1d g1n g1 vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci2p t2n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, minimum size
xci2n t2n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcl2a g2 trim2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls down against the cross-coupled pmos
xcl2b g2n t2n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl2c g2 g2n vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and weak, so the nmos wins
xcl2d g2n g2 vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci3p t3n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, minimum size
xci3n t3n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcl3a g3 trim3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls down against the cross-coupled pmos
xcl3b g3n t3n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl3c g3 g3n vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and weak, so the nmos wins
xcl3d g3n g3 vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn0a u0n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand of trim3 and the bit
xcn0b u0n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn0c u0n trim3 un0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn0d un0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xci4p u0 u0n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, minimum size
xci4n u0 u0n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcl4a h0 u0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls down against the cross-coupled pmos
xcl4b h0n u0n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl4c h0 h0n vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and weak, so the nmos wins
xcl4d h0n h0 vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn1a u1n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand of trim3 and the bit
xcn1b u1n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn1c u1n trim3 un1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn1d un1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xci5p u1 u1n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, minimum size
xci5n u1 u1n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcl5a h1 u1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls down against the cross-coupled pmos
xcl5b h1n u1n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl5c h1 h1n vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and weak, so the nmos wins
xcl5d h1n h1 vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn2a u2n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand of trim3 and the bit
xcn2b u2n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn2c u2n trim3 un2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn2d un2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xci6p u2 u2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter, minimum size
xci6n u2 u2n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcl6a h2 u2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls down against the cross-coupled pmos
xcl6b h2n u2n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl6c h2 h2n vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and weak, so the nmos wins
xcl6d h2n h2 vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
cw0 iu vss 20f
cw1 sum vss 10f
cw2 gf vss 5f
cw3 gp vss 5f
cw4 sa vss 5f
cw5 sb vss 5f
cw6 vm vss 10f
cw7 bypn vss 2f
.ends vi
