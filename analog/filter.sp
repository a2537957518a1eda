.subckt filter vctrl cz vmid preset vdd vss

* zero and pole
xrz vctrl cz vss rppd w=2u l=11.3u $ 1.5 kohm
xcz1 cz vss cap_cmim w=57.5u l=57.5u $ 4 x 5 pF
xcz2 cz vss cap_cmim w=57.5u l=57.5u
xcz3 cz vss cap_cmim w=57.5u l=57.5u
xcz4 cz vss cap_cmim w=57.5u l=57.5u
xcp1 vctrl vss cap_cmim w=57.5u l=57.5u $ 4 x 5 pF
xcp2 vctrl vss cap_cmim w=57.5u l=57.5u
xcp3 vctrl vss cap_cmim w=57.5u l=57.5u
xcp4 vctrl vss cap_cmim w=57.5u l=57.5u

* preset to vmid
xinvn presetb preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xinvp presetb preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xtvn vctrl preset vmid vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u $ about 100 ohm with xtvp, small beside the 3 kohm of vmid
xtvp vctrl presetb vmid vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xtzn cz preset vmid vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u $ same as xtvn
xtzp cz presetb vmid vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
.ends

