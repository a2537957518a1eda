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
xinvn presetb preset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives 80 um of pmos switch gate
xinvp presetb preset vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.4u pd=4.8u
xtvn vctrl preset vmid vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.25p ad=3.8p ps=28.5u pd=23.2u $ about 50 ohm with xtvp at tt, a few ns on 20 pF at slow
xtvp vctrl presetb vmid vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=8.5p ad=7.6p ps=53.5u pd=43.2u
xtzn cz preset vmid vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.25p ad=3.8p ps=28.5u pd=23.2u $ same as xtvn
xtzp cz presetb vmid vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=8.5p ad=7.6p ps=53.5u pd=43.2u
.ends

