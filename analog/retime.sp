.subckt retime osc_p osc_n out_en clear gate_p gate_n i_b vdd vcc vss
* bias, 20 uA a finger
xmbias i_b i_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short fingers keep the gate load on i_b small
xmclock clock_tail i_b vss vss sg13_hv_nmos w=15u l=0.5u ng=15 as=2.72p ad=2.72p ps=21.4u pd=21.4u ; 300 ua
xmfp ck_p i_b vss vss sg13_hv_nmos w=8u l=0.5u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.7u ; 160 ua, slews the clock pair bases at 3 ghz
xmfn ck_n i_b vss vss sg13_hv_nmos w=8u l=0.5u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.7u ; matches xmfp
xmmaster master_tail i_b vss vss sg13_hv_nmos w=12u l=0.5u ng=12 as=2.38p ad=2.04p ps=18.8u pd=16.1u ; 240 ua, latch time constant near 4 ps
xmslave slave_tail i_b vss vss sg13_hv_nmos w=12u l=0.5u ng=12 as=2.38p ad=2.04p ps=18.8u pd=16.1u ; matches xmmaster
xmgp gate_p i_b vss vss sg13_hv_nmos w=5u l=0.5u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; 100 ua, the gate moves only on an enable change
xmgn gate_n i_b vss vss sg13_hv_nmos w=5u l=0.5u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u ; matches xmgp
xmen enable_tail i_b vss vss sg13_hv_nmos w=3u l=0.5u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u ; 50 ua at 0.35 v
xmcl clear_tail i_b vss vss sg13_hv_nmos w=3u l=0.5u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u ; 50 ua at 0.35 v

* cmos inputs
xpe1 en_lo out_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, drives two switch gates
xne1 en_lo out_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpe2 en_hi en_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xne2 en_hi en_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc1 clr_lo clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc1 clr_lo clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc2 clr_hi clr_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc2 clr_hi clr_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* make before break on the switch gates
* the gate that rises does so at once and the one that falls waits about
* 150 ps. driven straight from complementary cmos both switches were off
* together for 150 ps, the tail fell to 25 mv and d_n rose 140 mv above vcc
xen_on_late en_hi_late en_hi vdd vss sg13g2_dlygate4sd1_1
xen_off_late en_lo_late en_lo vdd vss sg13g2_dlygate4sd1_1
xen_on en_on en_hi en_hi_late vdd vss sg13g2_or2_1
xen_off en_off en_lo en_lo_late vdd vss sg13g2_or2_1
xcl_on_late clr_hi_late clr_hi vdd vss sg13g2_dlygate4sd1_1
xcl_off_late clr_lo_late clr_lo vdd vss sg13g2_dlygate4sd1_1
xcl_on clr_on clr_hi clr_hi_late vdd vss sg13g2_or2_1
xcl_off clr_off clr_lo clr_lo_late vdd vss sg13g2_or2_1

* enable to cml, 300 mV below vcc
xmeon d_n en_on enable_tail vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u ; wide, holds its source near 0.35 v from a 1.2 v gate
xmeoff d_p en_off enable_tail vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u ; matches xmeon
xrdp vcc d_p vss rppd w=0.5u l=11u ; 5.8 kohm, 300 mv at 50 ua
xrdn vcc d_n vss rppd w=0.5u l=11u ; matches xrdp

* clear to the force level
* force sits at vcc while clear is high and 1.4 V lower once it is released.
* with vdd absent neither switch conducts, so the flop stays cleared
xmcon vcc clr_on clear_tail vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u ; as xmeon
xmcoff force clr_off clear_tail vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u ; as xmeon
xrforce vcc force vss rppd w=0.5u l=52u ; 27 kohm, 1.4 v at 50 ua

* clock buffer
xqb1 clock_n osc_p clock_tail vss npn13G2 Nx=1 ; 8 ff on the ring
xqb2 clock_p osc_n clock_tail vss npn13G2 Nx=1 ; matches xqb1
xrcp vcc clock_p vss rppd w=1u l=3.6u ; 1 kohm, 300 mv at 300 ua
xrcn vcc clock_n vss rppd w=1u l=3.6u ; matches xrcp
xqfp vcc clock_p ck_p vss npn13G2 Nx=1 ; unit at 160 ua
xqfn vcc clock_n ck_n vss npn13G2 Nx=1 ; matches xqfp
* clock wire to both latches
cckp ck_p vss 4f
cckn ck_n vss 4f

* master, tracks while the oscillator is high
xrmp vcc m_p vss rppd w=1u l=4.6u ; 1.25 kohm, 300 mv at 240 ua
xrmn vcc m_n vss rppd w=1u l=4.6u ; matches xrmp
xqm1 m_n d_p m_track vss npn13G2 Nx=1 ; unit at 240 ua, as every latch device
xqm2 m_p d_n m_track vss npn13G2 Nx=1
xqm3 m_n m_p m_hold vss npn13G2 Nx=1
xqm4 m_p m_n m_hold vss npn13G2 Nx=1
xqm5 m_track ck_p master_tail vss npn13G2 Nx=1
xqm6 m_hold ck_n master_tail vss npn13G2 Nx=1
* clear takes the whole tail whatever the clock does
xqmc m_p force master_tail vss npn13G2v Nx=1 ; sees vcc less two vbe once released

* slave, tracks while the oscillator is low
xrsp vcc s_p vss rppd w=1u l=4.6u ; as xrmp
xrsn vcc s_n vss rppd w=1u l=4.6u ; as xrmp
xqs1 s_n m_p s_track vss npn13G2 Nx=1
xqs2 s_p m_n s_track vss npn13G2 Nx=1
xqs3 s_n s_p s_hold vss npn13G2 Nx=1
xqs4 s_p s_n s_hold vss npn13G2 Nx=1
xqs5 s_track ck_n slave_tail vss npn13G2 Nx=1
xqs6 s_hold ck_p slave_tail vss npn13G2 Nx=1
xqsc s_p force slave_tail vss npn13G2v Nx=1 ; as xqmc
* master to slave wire
cmp m_p vss 2f
cmn m_n vss 2f

* gate drive, one vbe down for the outbuf gate pair
xqgp vcc s_p gate_p vss npn13G2 Nx=1 ; unit at 100 ua
xqgn vcc s_n gate_n vss npn13G2 Nx=1 ; matches xqgp
.ends retime
