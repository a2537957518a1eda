.subckt outbuf osc_p osc_n gate_p gate_n clk_out_p clk_out_n i_b vcc vss
* bias
xmbias i_b i_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one 20 uA finger, short for a small gate load on i_b
xmtail tail i_b vss vss sg13_hv_nmos w=70u l=0.5u ng=70 as=12.2p ad=11.9p ps=96.5u pd=93.8u ; 1.4 mA, hv because the tail sits near 0.85 v

* loads
xrp vcc clk_out_p vss rppd w=4u l=3u ; 212 ohm, 300 mv at 1.4 ma
xrn vcc clk_out_n vss rppd w=4u l=3u ; matches xrp

* clock pair
xq1 clk_out_n osc_p top vss npn13G2 Nx=1 ; 7 ff on the ring, as fast as nx=2 into this load
xq2 clk_out_p osc_n top vss npn13G2 Nx=1 ; matches xq1

* gate pair
* a closed gate pulls clk_out_p low, which is the state the clock pair holds
* while the oscillator is low, so the gate can move at any time in that half
* without an edge
xq3 top gate_p tail vss npn13G2 Nx=1 ; same current as xq1
xq4 clk_out_p gate_n tail vss npn13G2v Nx=1 ; sees vcc less the tail, up to 1.85 v
xq4dummy clk_out_n tail tail vss npn13G2v Nx=1 ; idle, balances the collector load of xq4

* 20 uA keeps top near its working level while the gate is closed. without
* it top floats up, and its discharge when the gate opens puts a 90 mV bump
* on clk_out (37 mV with it). the cost is a 4 mV ripple on the closed output
xmkeep top i_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one finger, 20 ua

* wire between the pairs
ctop top vss 3f
ctail tail vss 3f
.ends outbuf
