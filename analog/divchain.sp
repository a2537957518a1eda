.subckt divchain osc_p osc_n p0 p1 p2 div i_div2 i_div23a i_div23b i_div23c i_lvl vdd vcc vss

xhalf osc_p osc_n c1_p c1_n i_div2 vcc vss div2

* modular chain, p0 on the fastest cell
xcell1 c1_p c1_n m2_p m2_n p0 c2_p c2_n m1_p m1_n i_div23a vdd vcc vss div23
xcell2 c2_p c2_n m3_p m3_n p1 c3_p c3_n m2_p m2_n i_div23b vdd vcc vss div23

* last cell, modin held active, modin_n on vdd sits well below the gate reference
xcell3 c3_p c3_n vcc vdd p2 c4_p c4_n m3_p m3_n i_div23c vdd vcc vss div23

xshift m1_p m1_n div i_lvl vdd vcc vss lvlshift

* estimated wire between cells
cw1p c1_p vss 8f
cw1n c1_n vss 8f
cw2p c2_p vss 5f
cw2n c2_n vss 5f
cw3p c3_p vss 5f
cw3n c3_n vss 5f
cwm1p m1_p vss 8f
cwm1n m1_n vss 8f
cwm2p m2_p vss 5f
cwm2n m2_n vss 5f
cwm3p m3_p vss 5f
cwm3n m3_n vss 5f
.ends divchain
