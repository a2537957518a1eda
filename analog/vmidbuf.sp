.subckt vmidbuf vmid i_b vmid_buf vdd vcc vss

* bias, hv because ptb sits near 1.6 v
xmb0 i_b i_b vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 20 uA from the bias block
xmb1 ptb i_b vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ copy of xmb0
xmpb ptb ptb vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ unit of the tail

* input pair, hv pmos on vcc like every amplifier that sees a filter node
xmt tail ptb vcc vcc sg13_hv_pmos w=50u l=1u ng=10 as=10.2p ad=9.5p ps=64.2u pd=54u $ 5 units, 100 uA
xm1 na vmid tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=7.6p ps=62.1u pd=41.6u
xm2 nb vmid_buf tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=7.6p ps=62.1u pd=41.6u $ same as xm1
xnla na na vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnlb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xnla

* symmetrical output, current gain 8 each way
* class a on purpose: the 800 uA it can sink or source slews 51 pF by 0.6 v in under 40 ns,
* and the 400 uA standing current runs from vdd rather than vcc
xnmb pm nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of xnlb
xpm pm pm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
xpo vmid_buf pm vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=12.2p ad=12.2p ps=78.3u pd=70.4u $ 8 x xpm
xno vmid_buf na vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=6.8p ad=6.08p ps=43.5u pd=35.2u $ 8 x xnla

* output capacitor, keeps the loop stable with the preset switches open
xco1 vmid_buf vss cap_cmim w=57.5u l=57.5u $ 2 x 5 pF
xco2 vmid_buf vss cap_cmim w=57.5u l=57.5u

* wire estimates
cna na vss 5f
cnb nb vss 5f
cpm pm vss 5f
cout vmid_buf vss 60f
.ends
