* two-finger load pmos drawn with its fingers flipped, a lone nmos, a resistor and a wire capacitor
.subckt cell out g vcc vss
X0 out g vcc vcc sg13_lv_pmos ad=1p pd=6u as=2p ps=12u w=5u l=0.13u pre_layout=0
X1 vcc g out vcc sg13_lv_pmos ad=3p pd=14u as=1p ps=6u w=5u l=0.13u pre_layout=0
X2 out g vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 out vss vss rppd l=8u w=1u b=0
Cw0 out vss 4.5e-15
.ends cell
