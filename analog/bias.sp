.subckt bias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare vdd vcc vss

* pmos mirror
xmpa gate_n gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same unit as every output copy
xmpb gate_p gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same unit as every output copy

* equal-voltage pair
xmna gate_n gate_n node_a vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; low overdrive keeps gate_n under 1.85 v at -40 c
xmnb gate_p gate_n node_b vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matches xmna, l=2u for a small vds-dependent offset

* vbe and delta-vbe legs
xq1 node_a node_a vss vss npn13G2 Nx=1 ; unit emitter
xq2 node_c node_c vss vss npn13G2 Nx=8 ; 8 to 1 gives 55 mv of delta-vbe at 27 c
xr1 node_b node_c vss rppd w=1u l=35.3u ; 9.1 kohm, sets the ptat part (6 ua)
xr2a node_a vss vss rppd w=1u l=194.2u ; 50 kohm, r2/r1 zeroes the tc of i_ref*r
xr2b node_b vss vss rppd w=1u l=194.2u ; matches xr2a

* start-up
* xqs works into a pmos diode so that it stays active at lock, and a copy of its current holds the
* kick gate near ground against the weak pull-up.
xqs sense node_a vss vss npn13G2 Nx=1 ; copies q1, about 6 ua at lock
xmpd sense sense vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds vce near vdd less 0.5 v
xmpm done sense vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of xqs
xmnd done done vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode of the copy
xmnr kick done vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; wants 6 ua against the pull-up, so kick ends within 30 mv of ground
xmpu kick vss vdd vdd sg13_lv_pmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.6 to 1.4 ua, release at a fifth of q1's current
xmns gate_p kick vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 40 ua of kick, limits the overshoot

* outputs
xmo1 i_vi gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; long l holds 1% from 0.2 v to vcc-0.6 v uncascoded
xmo2 i_ring gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo3 i_div2 gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo4 i_div23a gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo5 i_div23b gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo6 i_div23c gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo7 i_lvl gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo8 i_pump gate_p vcc vcc sg13_hv_pmos w=11u l=2u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u ; 1.1 units, sets icp at 1.1 times the first cut
xmo9 i_tcc gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo10 i_outbuf gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo11 i_retime gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1
xmo12 i_spare gate_p vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmo1

* vmid
xmvm vmid gate_p vcc vcc sg13_hv_pmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u ; ten units, 200 ua
xrvm vmid vss vss rppd w=2u l=22.95u ; 3 kohm, 0.6 v and the source resistance

* wire estimates
cgate_p gate_p vss 30f
cgate_n gate_n vss 5f
csense sense vss 2f
ckick kick vss 2f
cvmid vmid vss 20f
.ends
