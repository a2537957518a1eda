.subckt vmidbuf vmid i_b vmid_buf vdd vcc vss

* bias, hv because ptb sits near 1.6 v
xmb0 i_b i_b vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 20 uA from the bias block
xmb1 ptb i_b vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ copy of xmb0
xmpb ptb ptb vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ unit of the tail

* input pair, hv pmos on vcc like every amplifier that sees a filter node
xmt tail ptb vcc vcc sg13_hv_pmos w=100u l=1u ng=20 as=18.7p ad=19p ps=117.7u pd=108u $ 10 units, 200 uA
xm1 na vmid tail tail sg13_hv_pmos w=200u l=0.5u ng=20 as=37.4p ad=38p ps=227.7u pd=208u $ wide and short for gm, the settling tail is c over 12 gm
xm2 nb vmid_buf tail tail sg13_hv_pmos w=200u l=0.5u ng=20 as=37.4p ad=38p ps=227.7u pd=208u $ same as xm1

* stacked diode loads, so xnmb can take a cascode and both pair drains sit alike
xnlac na na na1 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
xnla na1 na1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
xnlbc nb nb nb1 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ same as xnlac
xnlb nb1 nb1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ same as xnla

* symmetrical output, current gain 12 each way
* class a on purpose: the 2.4 mA it can sink or source slews 51 pF by 0.6 v in about 15 ns,
* and the 1.2 mA standing current runs from vdd rather than vcc
xnmc pm nb nm vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ cascode, holds xnmb at the drain voltage of xnlb
xnmb nm nb1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ copy of xnlb
xpm pm pm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=3.04p ps=26.1u pd=17.6u
xpo vmid_buf pm vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 as=34p ad=36.5p ps=217.5u pd=211.2u $ 12 x xpm
xnoc vmid_buf na no vss sg13_lv_nmos w=192u l=0.5u ng=48 as=34p ad=36.5p ps=217.5u pd=211.2u $ twice as wide as xno, so it keeps saturated with 0.1 v across it
xno no na1 vss vss sg13_lv_nmos w=92u l=0.5u ng=24 as=16.9p ad=17.5p ps=108.8u pd=101.6u $ 12 x xnla less 4%, centres the offset of xpo between the supply corners

* output capacitor, keeps the loop stable with the preset switches open
xco1 vmid_buf vss cap_cmim w=57.5u l=57.5u $ 4 x 5 pF
xco2 vmid_buf vss cap_cmim w=57.5u l=57.5u
xco3 vmid_buf vss cap_cmim w=57.5u l=57.5u
xco4 vmid_buf vss cap_cmim w=57.5u l=57.5u

* wire estimates
cna na vss 5f
cnb nb vss 5f
cna1 na1 vss 5f
cnb1 nb1 vss 5f
cpm pm vss 5f
cno no vss 10f
cnm nm vss 5f
cout vmid_buf vss 60f
.ends

