.subckt pump up upb dn dnb pump_en vctrl i_b vdd vcc vss

* bias sink
xmb0 i_b i_b vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ unit 2u/2u at 11 uA, long for matching
xmb1 nb1 i_b vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same as xmb0
xmb2 pbb i_b vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 22 uA for the buffer bias
xms1 pb vdd nb1 vss sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ hv cascode, keeps pb off the lv drain; wide so xmb1 stays saturated at slow

* mirrors stay biased while pump_en is low
xmp0 pb pb vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ unit 10u/2u at 11 uA
xmp1 nd pb vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ 22 uA into the dn diode
xmn3 nd3 nd vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 2 units of 4u/2u, 22 uA
xmn3c nd ncb nd3 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ keeps xmn3 at the drain voltage of xmnd

* dn cascode bias, a quarter-width diode so the source keeps about 0.15 v across it
xmp3 ncb pb vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ 11 uA
xmn5 ncb ncb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ w/l a quarter of the unit

* up and dn sources, 12.5 units each
xmpu nup pb vcc vcc sg13_hv_pmos w=250u l=2u ng=25 as=49p ad=49p ps=270u pd=270u $ 25 units, 275 uA
xmnd nds nd vss vss sg13_lv_nmos w=100u l=2u ng=25 as=19.6p ad=19.6p ps=114u pd=114u $ 25 units, 275 uA
xmnc ndn ncb nds vss sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124u pd=104u $ wide, so vctrl = 0.35 v still leaves it saturated
cnup nup vss 20f $ wire load
cndn ndn vss 20f $ wire load

* steering drive
* pump_en low sends both sources to the dummy node and leaves every mirror running,
* so vctrl holds and full current returns on the first pulse after release
xenn enb pump_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xenp enb pump_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xuon1 uon up nu1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.4u pd=4.8u $ nand of up and pump_en, series pair sized for equal edges
xuon2 nu1 pump_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.4u pd=4.8u
xuop1 uon up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ weak pull-up stretches the up pulse to the length of the dn pulse
xuop2 uon pump_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xudp1 nu2 upb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ nor of upb and enb, series pair sized for equal edges
xudp2 udm enb nu2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
xudn1 udm upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xudn2 udm enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdop1 nd2 dnb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ nor of dnb and enb, same as the up nor
xdop2 don enb nd2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
xdon1 don dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdon2 don enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xddn1 ddm dn nd3n vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.4u pd=4.8u $ nand of dn and pump_en, same as the up nand
xddn2 nd3n pump_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.4u pd=4.8u
xddp1 ddm dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.4u pd=4.8u
xddp2 ddm pump_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.4u pd=4.8u
cuon uon vss 5f $ wire load
cudm udm vss 5f $ wire load
cdon don vss 5f $ wire load
cddm ddm vss 5f $ wire load

* up steering, hv so that a high vctrl cannot overstress the gates
xmsuo vctrl uon nup nup sg13_hv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u $ small, its crossing charge sets the up-dn skew
xmsud dummy udm nup nup sg13_hv_pmos w=14u l=0.5u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u $ same as xmsuo

* dn steering
xmsdo vctrl don ndn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ minimum length for fast edges
xmsdd dummy ddm ndn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ same as xmsdo

* replica buffer bias
xmp2 pbb pbb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ 22 uA

* replica buffer, unity gain, holds dummy at vctrl
xmbt tail pbb vcc vcc sg13_hv_pmos w=80u l=1u ng=8 as=17p ad=15.2p ps=103.5u pd=83.2u $ 88 uA tail, returns the dummy node within about two reference cycles of a lone pulse
xmba bx vctrl tail tail sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124u pd=104u $ wide for gm and low vsg at vctrl = 0.85 v
xmbb dummy dummy tail tail sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124u pd=104u $ same as xmba
xmbl1 bx bx vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ long for matching, wide so the dummy node can sit at 0.35 v
xmbl2 dummy bx vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ same as xmbl1
xcd dummy vss cap_cmim w=36u l=36u $ 2 pF, absorbs the charge of a lone up or dn pulse
cdummy dummy vss 30f $ wire load
.ends
