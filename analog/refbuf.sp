.subckt refbuf ref_in ref_out vdd vss
xin mid ref_in vdd vss sg13g2_buf_1 ; about 2 ff on the 50 ohm line
xout ref_out mid vdd vss sg13g2_buf_4 ; drives the pfd flop, its 1 ns delay chain and the logic buffer
* short hop between the two cells
cmid mid vss 2f
.ends refbuf
