.subckt pfd ref div up upb dn dnb phase_ok vdd vss
xtie high vdd vss sg13g2_tiehi

* up and down flops
xup qup qupb ref high end_b vdd vss sg13g2_dfrbp_1
xdn qdn qdnb div high end_b vdd vss sg13g2_dfrbp_1

* pulse end
* the flop's reset-to-output time alone spreads 2 to 1 over the corners, so
* the pulses are ended by a gate behind an rppd and cap_cmim delay, and the
* flops are reset by the same signal afterwards. the rc part spreads less
xboth both_b qup qdn vdd vss sg13g2_nand2_1
xbothi both both_b vdd vss sg13g2_inv_4 ; low output resistance against 3.4 kohm
xrend both end_rc vss rppd w=0.5u l=6.5u ; 3.4 kohm
xcend end_rc vss cap_cmim w=4.25u l=4.25u ; 28 ff
xendi end_b end_rc vdd vss sg13g2_inv_4 ; six reset gates in each flop and the pulse gates

* pump drive pairs, each from a single gate
xupo up qupb end vdd vss sg13g2_nor2_2
xupbo upb qup end_b vdd vss sg13g2_nand2_2
xdno dn qdnb end vdd vss sg13g2_nor2_2
xdnbo dnb qdn end_b vdd vss sg13g2_nand2_2
xendo end end_b vdd vss sg13g2_inv_2
* wire to the pump
cup up vss 4f
cupb upb vss 4f
cdn dn vss 4f
cdnb dnb vss 4f
cend end_rc vss 2f

* phase check about 1.5 ns after each edge
* the pulse ends 0.6 to 1 ns after the edge over the corners, mostly in gates,
* so the check delay is mostly rc, which spreads less
xref_b1 ref_d1 ref vdd vss sg13g2_buf_2
xref_r1 ref_d1 ref_rc1 vss rppd w=0.5u l=21u ; 11 kohm
xref_c1 ref_rc1 vss cap_cmim w=4.8u l=4.8u ; 35 ff, about 0.5 ns a stage
xref_b2 ref_d2 ref_rc1 vdd vss sg13g2_buf_2
xref_r2 ref_d2 ref_rc2 vss rppd w=0.5u l=21u
xref_c2 ref_rc2 vss cap_cmim w=4.8u l=4.8u
xref_b3 ref_d3 ref_rc2 vdd vss sg13g2_buf_2
xref_r3 ref_d3 ref_rc3 vss rppd w=0.5u l=21u
xref_c3 ref_rc3 vss cap_cmim w=4.8u l=4.8u
xref_b4 ref_late ref_rc3 vdd vss sg13g2_buf_1
xdiv_b1 div_d1 div vdd vss sg13g2_buf_2 ; as the reference chain
xdiv_r1 div_d1 div_rc1 vss rppd w=0.5u l=21u
xdiv_c1 div_rc1 vss cap_cmim w=4.8u l=4.8u
xdiv_b2 div_d2 div_rc1 vdd vss sg13g2_buf_2
xdiv_r2 div_d2 div_rc2 vss rppd w=0.5u l=21u
xdiv_c2 div_rc2 vss cap_cmim w=4.8u l=4.8u
xdiv_b3 div_d3 div_rc2 vdd vss sg13g2_buf_2
xdiv_r3 div_d3 div_rc3 vss rppd w=0.5u l=21u
xdiv_c3 div_rc3 vss cap_cmim w=4.8u l=4.8u
xdiv_b4 div_late div_rc3 vdd vss sg13g2_buf_1

* check after the divided edge, passed on by the final flop
* div_ok changes only when a lead crosses the threshold, 0.5 ns or more before
* the reference check, so the final flop never samples it on an edge
xidle idle upb dnb vdd vss sg13g2_and2_1 ; neither pulse on
xdivok div_ok div_okb div_late idle high vdd vss sg13g2_dfrbp_1

* check after the reference edge
xquiet quiet upb dnb div_ok vdd vss sg13g2_and3_1 ; neither pulse on, no lead seen
xok ok okb ref_late quiet high vdd vss sg13g2_dfrbp_1
xoko phase_ok ok vdd vss sg13g2_buf_1 ; one logic input
.ends pfd
