.subckt vmidbuf vmid i_b vmid_buf vdd vcc vss

* bias, hv because ptb sits near 1.6 v
xmb0 i_b i_b vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 20 uA from the bias block
xmb1 ptb i_b vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ copy of xmb0
xmpb ptb ptb vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ unit of the tail

* input pair, hv pmos on vcc like every amplifier that sees a filter node
xmt tail ptb vcc vcc sg13_hv_pmos w=100u l=1u ng=20 as=18.7p ad=19p ps=117.7u pd=108u $ 10 units, 200 uA
xm1 na vmid tail tail sg13_hv_pmos w=200u l=0.5u ng=20 as=37.4p ad=38p ps=227.7u pd=208u $ wide and short for gm, the settling tail is c over 8 gm
xm2 nb vmid_buf tail tail sg13_hv_pmos w=200u l=0.5u ng=20 as=37.4p ad=38p ps=227.7u pd=208u $ same as xm1
xnla na na vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
xnlb nb nb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ same as xnla

* symmetrical output, current gain 8 each way
* class a on purpose: the 1.6 mA it can sink or source slews 51 pF by 0.6 v in about 20 ns,
* and the 800 uA standing current runs from vdd rather than vcc
xnmb pm nb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u $ copy of xnlb
xpm pm pm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=3.04p ps=26.1u pd=17.6u
xpo vmid_buf pm vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 as=23.1p ad=24.3p ps=147.9u pd=140.8u $ 8 x xpm
xno vmid_buf na vss vss sg13_lv_nmos w=62.7u l=0.5u ng=16 as=12p ad=11.9p ps=76.84u pd=69.1u $ 8 x xnla, 2% narrow for the higher drain voltage

* output capacitor, keeps the loop stable with the preset switches open
xco1 vmid_buf vss cap_cmim w=57.5u l=57.5u $ 4 x 5 pF
xco2 vmid_buf vss cap_cmim w=57.5u l=57.5u
xco3 vmid_buf vss cap_cmim w=57.5u l=57.5u
xco4 vmid_buf vss cap_cmim w=57.5u l=57.5u

* wire estimates
cna na vss 5f
cnb nb vss 5f
cpm pm vss 5f
cout vmid_buf vss 60f
.ends

