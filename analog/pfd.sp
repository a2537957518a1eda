.subckt pfd ref div up upb dn dnb phase_ok vdd vss
xtie high vdd vss sg13g2_tiehi

* up and down flops
xup qup qupb ref high reset_b vdd vss sg13g2_dfrbp_1
xdn qdn qdnb div high reset_b vdd vss sg13g2_dfrbp_1

* reset when both are high
* no delay cell is placed here. the flop's own reset-to-output time (about
* 280 ps) already makes a 350 ps pulse at tt, and one dlygate4sd1 adds 150 ps
xboth reset_b qup qdn vdd vss sg13g2_nand2_2 ; drives six reset gates in each flop
creset reset_b vss 3f

* pump drive pairs
* up leaves q_n one stage ahead of upb, so its inverter is the weaker one
xupo up qupb vdd vss sg13g2_inv_1 ; slower, aligns with upb within 20 ps
xupbo upb qup vdd vss sg13g2_inv_2 ; 10 ff of pump input and 4 ff of wire
xdno dn qdnb vdd vss sg13g2_inv_1 ; as xupo
xdnbo dnb qdn vdd vss sg13g2_inv_2 ; as xupbo
* wire to the pump
cup up vss 4f
cupb upb vss 4f
cdn dn vss 4f
cdnb dnb vss 4f

* phase check one nanosecond after the reference edge
xok_d1 ref_d1 ref vdd vss sg13g2_dlygate4sd3_1 ; 360 ps
xok_d2 ref_d2 ref_d1 vdd vss sg13g2_dlygate4sd3_1 ; 360 ps
xok_d3 ref_d3 ref_d2 vdd vss sg13g2_dlygate4sd2_1 ; 180 ps
xok_d4 ref_late ref_d3 vdd vss sg13g2_dlygate4sd1_1 ; 125 ps, the flop's clock buffer adds the rest
xquiet quiet qupb qdnb vdd vss sg13g2_and2_1 ; neither pulse on
xok ok okb ref_late quiet high vdd vss sg13g2_dfrbp_1
xoko phase_ok ok vdd vss sg13g2_buf_1 ; one logic input
.ends pfd
