.subckt tcc vctrl cz vmid preset i_b vdd vcc vss

* fast and slow branches
xrf vctrl fast vss rppd w=1u l=19u $ 5 kohm
xcf fast vss cap_cmim w=20u l=20u $ 0.6 pF, tau_f near 3 ns with the gate load
xrs vctrl slow vss rppd w=1u l=194.3u $ 50 kohm, same sheet as rz
xcs1 slow vss cap_cmim w=57.5u l=57.5u $ 2 x 5 pF, tau_s = 0.5 us
xcs2 slow vss cap_cmim w=57.5u l=57.5u
cslow slow vss 15f $ wire load
cfast fast vss 10f $ wire load

* preset to vmid
xinvn presetb preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xinvp presetb preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum
xtfn fast preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.4u pd=4.8u $ about 300 ohm with xtfp
xtfp fast presetb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u
xtsn slow preset vmid vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=3.04p ps=26.1u pd=17.6u $ four times xtfn, 10 pF must follow the buffer within a few ns at slow
xtsp slow presetb vmid vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=6.08p ps=43.5u pd=35.2u

* bias
* the cascode diode stack holds xmb1 near the drain voltage of xmb0, so the tails
* no longer run 10 to 15% high from the drain conductance of the long lv sinks
xmc0 i_b i_b n0 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode diode, drops n0 below i_b by one vgs
xmb0 n0 n0 vss vss sg13_lv_nmos w=32u l=8u ng=8 as=6.8p ad=6.08p ps=43.5u pd=35.2u $ 8 units of 4u/8u, 2.5 uA each
xmb1c ptb i_b nb1 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xmc0
xmb1 nb1 n0 vss vss sg13_lv_nmos w=32u l=8u ng=8 as=6.8p ad=6.08p ps=43.5u pd=35.2u $ 20 uA into xmpb
xmpb ptb ptb vcc vcc sg13_hv_pmos w=40u l=4u ng=8 as=8.5p ad=7.6p ps=53.5u pd=43.2u $ 8 units of 5u/4u

* comparator, slow side a, fast side b
* two flipped voltage followers with xrg between their sources, so g = 2/r tracks rz.
* each input device keeps 40 uA and the shunt devices carry 17.5 uA -/+ the signal,
* so the output bends at 35 uA and past the knee rises only by what an input device
* gives up. the shunt gates hang on the input drains with no follower between,
* because a third pole in the loop set most of the old 17 ns lag.
xmta sa ptb vcc vcc sg13_hv_pmos w=115u l=4u ng=23 as=20.4p ad=22.8p ps=128.4u pd=129.6u $ 23 units, 57.5 uA
xmtb sb ptb vcc vcc sg13_hv_pmos w=115u l=4u ng=23 as=20.4p ad=22.8p ps=128.4u pd=129.6u $ same as xmta
xm1a da slow sa sa sg13_hv_pmos w=200u l=0.5u ng=10 as=40.8p ad=38p ps=244.2u pd=204u $ wide and short, weak inversion with little gate load on sa
xm1b db fast sb sb sg13_hv_pmos w=200u l=0.5u ng=10 as=40.8p ad=38p ps=244.2u pd=204u $ same as xm1a
xmka da n0 vss vss sg13_lv_nmos w=64u l=8u ng=16 as=12.2p ad=12.2p ps=78.3u pd=70.4u $ 16 units, 40 uA
xmkb db n0 vss vss sg13_lv_nmos w=64u l=8u ng=16 as=12.2p ad=12.2p ps=78.3u pd=70.4u $ same as xmka
xm2a sc da s2a vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ short, its gate is the loop's dominant capacitance
xm2b sd db s2b vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ same as xm2a
xm2ac sa sa sc vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ drops sa by one vgs, so xm2a sits near vctrl like xm3a
xm2bc sb sb sd vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ same as xm2ac
xrg sa sb vss rppd w=2u l=19u $ about 2.73 kohm, g = 0.76 mS with the finite loop gain
csa sa vss 20f $ wire load
csb sb vss 20f $ wire load
cda da vss 10f $ wire load
cdb db vss 10f $ wire load

* source degeneration of the nmos mirrors
* rs cuts the mirror mismatch about 2.2 times at dc, and cs bypasses it above a few mhz to keep the local loops fast
xrs2a s2a vss vss rppd w=1u l=18u $ 4.7 kohm, gm rs near 1.2 at 15 uA
xrs2b s2b vss vss rppd w=1u l=18u
xrs3a s3a vss vss rppd w=1u l=18u
xrs3b s3b vss vss rppd w=1u l=18u
xcs2a s2a vss cap_cmim w=45u l=45u $ 3 pF keeps g flat to 30 mhz as without rs, 2 pF adds lag and 5 pF peaks
xcs2b s2b vss cap_cmim w=45u l=45u
xcs3a s3a vss cap_cmim w=45u l=45u
xcs3b s3b vss cap_cmim w=45u l=45u
xrgt sa sb vss rppd w=1u l=79.6u $ about 20 kohm beside xrg, returns the 8% of g that the degenerated mirrors take from the loop gain

* output, slow side sinks from cz, fast side sources through the pmos mirror
xm3a cz da s3a vss sg13_hv_nmos w=18.8u l=0.5u ng=4 as=4.79p ad=3.57p ps=30.3u pd=20.4u $ copy of xm2a less 6%, cancels the offset from the low drain voltage of xm2a
xm3b pd db s3b vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ copy of xm2b
xm3bc pc sb pd vss sg13_hv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ copy of xm2bc, holds xm3b at the drain voltage of xm2b
xmpo1 pq1 pc vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ short, its pole sits in the fast side only
xmpc1 pc ptb pq1 pq1 sg13_hv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ wide-swing cascode on ptb, in its own well
xmpo2 pq2 pc vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ same as xmpo1
xmpc2 cz ptb pq2 pq2 sg13_hv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=32.1u pd=21.6u $ same as xmpc1
cpc pc vss 10f $ wire load
cpq1 pq1 vss 5f $ wire load
cpq2 pq2 vss 5f $ wire load
cpd pd vss 5f $ wire load
ccz cz vss 20f $ wire load to the filter
.ends
