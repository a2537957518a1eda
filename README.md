# durabletileclock

durabletileclock is an integer-N charge-pump PLL for IHP SG13G2 that clocks one accelerator tile at 1.6 to
3.0 GHz in 200 MHz steps from a 100 MHz reference. The oscillator is a three-stage HBT ECL ring whose tail
current comes from a V-to-I converter and a 4-bit switched-tail band bank. The feedback divider is a CML
divide-by-2 followed by a modular chain of three CML 2/3 cells and a level shift to CMOS. The loop filter
holds equal 20 pF capacitors for Cz and Cp, and a time-constant comparator (TCC) drives a compensator
current into Cz that gives the damping of a much larger Cz. The control logic is synthesisable
SystemVerilog clocked by the reference, and runs inside the ngspice loop through Verilator and d_cosim.
A 4-bit range trim scales every tail unit through the V-to-I's output mirror and is picked by a count
search at every start, and a V_mid buffer presets the filter and TCC nodes before each band search.

```
 ref -> refbuf -+---------------------> PFD -> pump --+-- vctrl --> V-to-I -> band bank -> ECL ring --+--> outbuf --> clk_out_p/n
                |                        ^            |             trim[3:0] ^  ^ band[3:0]         |        ^
                |                        |          filter <-- compensator <-- TCC (fast, slow RC)   |   retime flop <-- out_en, clear
                |                        |                                                           |
                |                        +-- level shift <-- 2/3 x 3 <-- /2 <------------------------+
                |                                              ^ p[2:0]
                +-> logic (100 MHz): registers, sequencer, trim and band search, lock detector, watchdog
                                      -> trim, band, p, preset, pump_en, out_en, clear, flags
```

## Results

Every row of the specification at each corner, with its limit, the figure, its source and the run that
made it. Every figure comes from the clean-clone CI run (`.ci/run`, which calls `make test`: `signoff run
signoff/pll.toml -j 2`, ngspice 45) at commit 22983cf, except the rows marked extracted. The ring and band bank are
now drawn, and every bench simulates their extraction (doc/blocks.rst); the rows marked extracted come from
`signoff run signoff/osc.toml` at 205d3b1, outside CI, and the other figures were not yet remade on the extraction by a
CI run (the loop bench at slow and fast and the model bench at slow were run on it by hand and met every row
but jitter, see doc/failures.rst). Schematic figures come
from transistors with junction areas and estimated wire loads, model figures from the real-number model
fitted at that corner, and the loop figures from the two runs described below. Run names are sign-off
benches, run as `signoff sim signoff/pll.toml BENCH --corner CORNER` (`make BENCH CORNER=...`).

| row | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| 1. range, band 0 at 0.35 V (GHz) | at most 1.6 | 1.422 | 1.507 | 1.331 | extracted ring and band bank | vco, at the trim the search picks (8, 12, 2) |
| 1. range, band 15 at 0.85 V (GHz) | at least 3.0 | 3.596 | 3.481 | 3.616 | extracted ring and band bank | vco (also range_high_drawn of osc) |
| 1. band overlap (%) | at least 10 | 18.6 | 14.4 | 18.4 | extracted ring and band bank | vco |
| 2. static phase error, pump bench (ps) | at most 100 | 76.5, worst of 10 mismatch samples (7.5 to 76.5) | 66.0, worst of 10 mismatch samples (19.1 to 66.0) | 6.5, nominal only | schematic, reference buffers and PFD driving the pump | pump |
| 2. static phase error, closed loop (ps) | at most 100 | 0.5 | 10.6 | 9.9 | schematic and behavioural oscillator | loop, settling run |
| 3. reference spur at clk_out (dBc) | at most -32 | -55.3, a bound | -60.8, a bound | -59.1, a bound | schematic | loop, ten-cycle run |
| 4. bandwidth, least and largest over every N (MHz) | 2.5 to 6 | 4.391 to 5.322 | 3.737 to 4.854 | 4.855 to 5.534 | model, with the ring's measured step and the compensator's law | model |
| 4. peaking, largest over every N (dB) | at most 1.5 | 1.226 | 1.376 | 1.247 | model, with the ring's step and the law | model |
| 5. jitter, 10 kHz to 50 MHz (ps rms) | at most 7 | | 33.33, an estimate | | model | model (noise budget) |
| 6. settling after any change of N (us) | at most 5 | 4.575 | 4.275 | 3.445 | model, with the ring's step and the law | model |
| 7. power at 3.0 GHz (mW) | at most 45 | 37.10 | (35.92) | (40.35) | schematic | loop, ten-cycle run |
| lock on transistors, typical | 1 | 1 | | | schematic | loop, both runs (see the note under the table) |
| lock on transistors, every corner | 1 | 1 | 1 | 1 | schematic | loop, both runs (see the note under the table) |
| model against transistors (%) | at most 20 | 6.4 | 6.7 | 8.2 | model and schematic | loop, settling run |
| HBT Vce, ring and band bank (V) | at most 1.6 | 1.076 | 0.961 | 1.164 | extracted ring and band bank | vco |
| HBT Vce, loop (V) | at most 1.6 | 1.140 (npn13G2v 1.766) | 1.053 (npn13G2v 1.582) | 1.218 (npn13G2v 1.892) | schematic | loop, ten-cycle run |
| logic bench failures, cases, reset unknowns | 0, at least 6, 0 | 0, 26, 0 | | | logic | logic |
| flow violations and slack | 0, at least 0 | not built | | | logic | flow |
| own: preset to 5 mV of V_mid (ns) | at most 100 | 40.6 | 70.5 | 25.7 | schematic | preset |
| own: comparator lag (ns) | at most 3 | 2.13 | 2.97 | 1.65 | schematic | compensator |
| own: PFD reset pulse, up / dn (ps) | 250 to 500 | 361 / 337 | 478 / 442 | 282 / 270 | schematic | pfd |
| own: phase_ok threshold, lead / lag (ps), with a 5 ns divided pulse. With the divided clock's real 0.45 ns pulse, phase_ok never rises. | under 1000, over 500 | 775 / 725 | 925 / 875 | 625 / 575 | schematic | pfd |
| own: output edges before release, runt pulses, pulses checked with the gate open | 0, 0, at least 20 | 0, 0, 31 | 0, 0, 32 | 0, 0, 31 | schematic | powerup, at the trim its search picks (7, 12, 1) |
| own: bias start-up from zero, worst of -40, 27 and 125 C (ns) | at most 1000 | 289.5 | 298.5 | 277.3 | schematic | bias |
| own: start-up kick device at lock (nA), sense npn Vbc (V) | at most 1, at most 0.4 | 0.014, 0.157 | 0.006, 0.248 | 0.038, 0.062 | schematic | bias |
| plan: tuning pole over the largest bandwidth | at least 6 | 2.07 | 1.73 | 2.26 | schematic and model | model |
| plan: oscillator check, slope at N = 16 / 30, step (%) | within 10 | -0.0 / 0.8, 3.0 | 1.0 / 1.4, 7.7 | 8.3 / not read, not read | schematic against model | model |

The two lock rows are from the settling and ten-cycle runs, which do not include the lock detector. In
the whole transistor loop the lock flag never rises and the gate never opens, because phase_ok never
rises with the divided clock's 0.45 ns pulse (signoff/pending, pfd_divided_pulse).

Stretch rows are printed and gate nothing: the spur is at most -36 dBc, and the jitter at most 5 ps.
The open items, each with its reason, are listed in `signoff/pending`, which CI prints.

### Model bench with the ring's own step and the compensator's law

Rows 4 and 6 now rest on the ring's measured step (a slope factor by band, a dead time, a lag and two lags
side by side from ring transients at the lock point of every even N) and on the compensator's measured
DC law, in place of the fitted law with the tuning path's AC pole and a linear compensator with a clip;
G was raised 7% (TCC degeneration 19 um in place of 20.5 um) against the peaking that the ring's own step
adds at slow, where the same oscillator with the earlier G gave 1.768 dB. Before: the sign-off run at
2131edd. After: the model bench at c1facd7.

| figure | tt | slow | fast |
|---|---|---|---|
| bandwidth (MHz), before | 4.655 to 4.963 | 4.076 to 4.294 | 5.047 to 5.393 |
| bandwidth (MHz), after | 4.391 to 5.322 | 3.737 to 4.854 | 4.855 to 5.534 |
| peaking (dB), before | 1.142 | 1.469 | 1.218 |
| peaking (dB), after | 1.226 | 1.376 | 1.247 |
| settle_us, before | 3.715 | 4.115 | 3.865 |
| settle_us, after | 4.575 | 4.275 | 3.445 |
| oscillator check, slope at N = 16 / 30, step (%), after | -0.0 / 0.8, 3.0 | 1.0 / 1.4, 7.7 | 8.3 / not read, not read |
| model cases, assertion failures, after | 7 passed, 0 | 7 passed, 0 | 7 passed, 0 |
| CPU s: characterisation, ring steps, model runs (noise budget) | 124, 248, 42 | 133, 286, 44 (138) | 170, 334, 46 |
| CPU s of the whole bench | 418 | 615 | 552 |

The law's shape is not what moves the peaking: at slow the model with a linear law clipped at 38.2 uA and
the same G gave 1.565 dB on the same fit, and peaking rises by about 0.07 dB for each percent of G lost.
G is the law's slope at zero difference, which the AC gain at 100 kHz confirms. The planted fault
`tests/faults/tcc_rg_width.patch`, applied to a copy of the tree, narrows the TCC's main degeneration
resistor, which cuts G and lets the peaking past row 4. At fast the ring has a slower second state of its
swing loop that the model does not carry, so the oscillator check there stays open (signoff/pending).

### CPU time of each bench in CI

The clean-clone CI run at 22983cf (8 cores, two sign-off runs at a time, empty HOME) took 81.1 minutes
and 175.6 CPU minutes of user time (1.1 of system time), with SIGNOFF OPEN: spec 43 of 47 items, the
four left (jitter and the three flow rows) on the pending list, faults 3 of 3 and 585 Python tests
passed. That is close to the 180 CPU minutes that CI may take, against 139.9 at f518a3f: the pump bench's
20 mismatch samples with the reference buffers and PFD cost about 1300 s more, and the longer settling
run about 250 s. The loop and model benches print their own CPU time by part; each block bench is one
ngspice run with one thread, given here by its wall time from its run folder's file times, which bounds
its CPU time. The three planted faults took 1067 s of wall time together.

| bench | tt | slow | fast |
|---|---|---|---|
| loop: fits, ring step, settling run, ten-cycle runs (CPU s) | 102, 38, 183, 788 | 115, 40, 402, 524 | 196, 57, 239, 777 |
| model: characterisation, ring steps, model runs, noise budget (CPU s) | 168, 319, 56 | 142, 316, 45, 163 | 222, 423, 56 |
| vco (s) | 92 | 107 | 130 |
| pump (s; tt and slow with 10 mismatch samples each) | 649 | 794 | 78 |
| preset, pfd, bias (s) | 5, 72, 3 | 7, 68, 3 | 6, 61, 4 |
| powerup (s, with its trim search) | 238 | 237 | 341 |
| logic (s, no corner) | 74 | | |

The pump bench has since been split in two. `bench/pump.sp` keeps the locked part that row 2 samples,
and the compensator bench (`bench/compensator.sp`) holds the release pump, the hold and lone pulses,
the dummy node and the comparator's G, offset, clip, lag and time constants, and runs once a corner. On
this machine, outside CI and two runs at a time, the pump bench's ten samples took 288 CPU s at tt and
287 at slow (26 to 38 s of wall time a sample, against 64 to 76 CPU s for a nominal run of the whole
deck). Its nominal run took 32 CPU s at tt, slow and fast, and the compensator bench 8, 5 and 5 CPU s.
With fewer devices in the deck the samples draw differently, and row 2's worst sample read 70.6 ps at
tt (14.2 to 70.6) and 52.2 ps at slow (15.4 to 52.2). The pump bench's nominal figures are unchanged,
and the compensator bench's are within 0.07% of the whole deck's except the first up pulse after
pump_en (release_up_pct). That figure follows the simulator's time points over the release, so it moved
from 100.31 to 100.23% at slow and from 100.14 to 100.01% at fast. A copy of the compensator deck with a
10 ps step read 100.29 and 100.08%.

## Closed-loop runs

The whole transistor loop through lock declaration, the gate opening and 20 output cycles costs hours of
CPU time a corner (about 2.5 CPU s a simulated ns at the runs' 10 ps step, and twice that at 5 ps), far more than
the 30 CPU minutes that one CI run may take. So, as the specification allows, two runs serve in its place
at tt, slow and fast, and each loop figure names its run.

The settling run (`bench/loop.sp`) keeps the bias, reference buffer, PFD, pump, filter, TCC and V_mid
buffer as transistors. The oscillator (V-to-I, band bank and ring) and the divider chain are a
behavioural phase integrator whose frequency law is fitted at that corner by the same characterisation
decks as the model bench (run again by this bench, without the two drift runs, because every run of it
holds the corner's temperature), and whose frequency follows Vctrl through the ring's own step at the
preset codes: a slope factor, a dead time, a lag and two lags side by side, from a 160 ns transient of
the transistor ring at the lock point of N = 30 that the bench makes itself. The deck holds the logic's
outputs at the preset state: the trim that the logic's own search picks in the model at that corner and
the band nearest N = 30 at V_mid at that trim. It presets
the filter and TCC nodes through the V_mid buffer for 10 reference cycles (no `.ic` on those nodes),
raises pump_en, and moves the reference by 1 ns 36 cycles later, once the pull-in from the preset has
settled. The run lasts as long as the model
takes to settle the same step from the same start, and until the model's error stays within 5 ps of
its final value (1 to 3 us after the step). The loop counts as
settled when the phase error at the PFD stays within 50 ps of its final value with no cycle slip for the
last 20 reference cycles. It gives the static phase error and the response that the model is compared
with (model_error_pct, the largest difference as a share of the step, edge by edge from the stepped
edge). The model runs that step at the settling run's trim: its harness forces the oscillator's trim once
the loop has first locked (`trim_force`), because with the ring's lags the logic's search in the model
can end a code away from the search on the plain law that picks the preset codes (at slow it ended on
trim 11 against 12, and the comparison read 225.4%, see doc/failures.rst).

The frequency step run takes the same deck and start and steps the reference frequency instead, by
-5% on edge 46 (10 to 10.526 ns), which moves vctrl by some 0.1 V and drives the TCC comparator's input
far past its linear range. The model runs the same step from the same start, and the largest difference
of the two error responses, as a share of the transistors' largest error, is printed as
model_error_freq_pct beside the run's own settling figures (freq_step_locked, freq_step_settle_ns,
freq_step_slips and freq_step_tcc_input_mv, none of them a row). The run costs about three times
the settling run, so `FREQUENCY_STEP_RUN` in `bench/loop.py` keeps it out of the loop bench, and
`python3 bench/loop.py step --corner CORNER` runs it alone with its own characterisation.

| frequency step run | tt | slow | fast |
|---|---|---|---|
| comparator input, largest (mV) | -142.8 | -146.7 | -135.4 |
| law's current there against G's (uA) | 48.4 / 101.1 | 37.3 / 90.5 | 56.5 / 108.0 |
| locked, slips | 1, 0 | 1, 0 | 1, 0 |
| settled within 50 ps after the step, transistors / model (ns) | 1558 / 1579 | 1884 / 1916 | 1221 / 1232 |
| largest error, transistors / model (ps) | 3514 / 3467 | 3736 / 3628 | 3175 / 3105 |
| model_error_freq_pct | 9.2 | 6.8 | 9.5 |
| CPU time of the run, of the characterisation (s) | 613, 226 | 621, 270 | 521, 308 |

These figures come from `python3 bench/loop.py step --corner CORNER` on the tcc branch (slow before its
merge of the shared kit module, tt and fast after it). At fast the first two node shunts stopped ngspice
and the third ran through. At slow the model with a linear law clipped at 38.2 uA and the same G gave
8.1% in place of 6.8% (the model alone on the same transistor response).

The ten-cycle run (`bench/loop_ten.sp`) is the whole transistor deck at N = 30, started in lock with the
gate open. Every run of it is made at the bench's own corner and codes and reads nothing that another
bench, corner or earlier run wrote. The first run finds the deck's operating point with self-heating off, first as it is and, where that
fails, with the ring's output pair and the div2 master latch held one ECL swing (330 mV) apart (at tt and
slow the deck converges as it is; at fast only held apart, because with the ring balanced the retime
flop, the divider latches and the outbuf sit at their balance points, see doc/failures.rst). It confirms
that the bias core is at its working point and not at its zero-current state (start-up kick gate below
100 mV, core npn above 1 uA), and sets each HBT's dtemp to its thermal resistance, read from the kit's
model with self-heating on, times its dissipation there. The corner run holds every node at that
operating point with the ring's output pair 330 mV apart, releases them, which kicks the ring, and runs
28 ns with the pump off, the gate opening at 8 ns and the reference running. Each HBT's dtemp is then set
again from its mean dissipation over the corner run's last 10 ns, because a switching HBT sits at one
side of its swing at the operating point. The corner run
and the steady runs start at the vctrl where the bench's own ring step at N = 30 puts the ring on
3 GHz (the settled frequencies on each side of the step, 20 mV apart), which lies 25 to 27 mV above the
model's law. The ring's swing loop and the tuning path's mirror gates settle over some 20 ns after the
start, so steady runs of 40 ns follow from every node of the previous run's end, each with vctrl moved
by the ring's gain from that step to put the frequency that the previous run's last windows settle
toward on target, until one ends within 0.15% of 3 GHz and within 0.02% of its own previous 10 ns (four
runs at most, or the bench fails). The main run goes on from every node of that
run's end with the gate open and moves nothing: the reference starts with the divided clock 300 ps ahead
of it, pump_en rises half a cycle later, and ten reference cycles are judged. The filter, TCC and pump
are solved at each run's operating point with vctrl at the lock point. Every run is isothermal and takes
a 10 ps step (8 ps and then 6 ps once a run has stopped ngspice at the step before). A steady or main run
that stops keeps the smaller step for the runs after it, so that the main run starts at the step that the
last steady run measured; a stop in the corner run moves only the corner run. The run must show
30 ring cycles per divided cycle and a correction of the right sign: vctrl lower than at pump_en at the
reference edge where the error first changes sign (at the tenth edge where it never does), and the mean
of the last two errors smaller than the first. A loop that pulls the error through zero within the ten
cycles turns vctrl back after that edge, as it should, so a later edge would read the sign wrongly (at
fast the error passes zero near the eighth or ninth cycle, see doc/failures.rst). The run gives the spur at clk_out (a bound
where the spur is below the run's floor), the power, runt pulses and the largest HBT Vce. locked is 1 only
when both runs pass.

The loop bench was run by `python3 bench/loop.py loop --corner CORNER` at c1facd7, the three corners
side by side on an otherwise idle 8-core machine. Each corner characterises its blocks, measures its ring
step, runs the settling run and the model's step, and reaches its ten-cycle start itself; no bench reads
a file that another bench, corner or earlier run wrote. The settling run's static phase error and settling
time below come from the clean-clone CI run at 22983cf, whose settling run lasts longer; the rest of the
table is the run at c1facd7, and the CI run at 22983cf gave the same figures for it.

| figure | tt | slow | fast |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| preset codes, trim and band | 7, 13 | 12, 12 | 1, 14 |
| ring step at N = 30: slope against the law (GHz/V), dead time and lag (ns) | 1.227 / 1.437, 5.37, 5.38 | 1.049 / 1.259, 5.77, 5.61 | 1.383 / 1.515, 4.34, 5.17 |
| static phase error, settling run (ps) | 0.5 | 10.6 | 9.9 |
| settled after the step (ns) | 150 | 1340 | 140 |
| model against transistors (%) | 6.4 | 6.7 | 8.2 |
| ring cycles per divided cycle | 30 to 30 | 30 to 30 | 30 to 30 |
| divided period (ns) | 10.003 to 10.041 | 10.005 to 10.036 | 10.008 to 10.055 |
| error, first and last (ps) | -322.5, -82.7 | -320.1, -137.5 | -318.9, +28.6 |
| vctrl move to the edge where the error changes sign, or to the tenth (mV) | -5.89 | -7.15 | -3.83 (ninth edge) |
| reference spur (dBc) | -55.3, a bound | -60.8, a bound | -59.1, a bound |
| power (mW) | 37.10 | 35.92 | 40.35 |
| largest Vce, npn13G2 / npn13G2v (V) | 1.140 / 1.766 | 1.053 / 1.582 | 1.218 / 1.892 |
| steady runs | 2 | 2 | 2 |
| CPU s: fits, ring step, settling run, ten-cycle runs | 98, 35, 169, 666 | 108, 39, 236, 437 | 148, 45, 184, 625 |
| CPU s: operating point, corner, steady, main | 8, 84, 215, 260 | 7, 64, 168, 198 | 45, 77, 220, 285 |
| CPU s of the whole bench (user and system) | 972 | 824 | 1007 |

The same benches cost about twice as much CPU time with every core of the machine busy: in the clean-clone
CI run at 7a472d6, with all benches side by side on 8 cores, the loop bench at fast took 417 CPU s for its
fits, 92 for its ring step, 456 for the settling run and 1273 for the ten-cycle runs. So `make test` runs
two sign-off runs at a time (`SIGNOFF_JOBS`), as a 2-core machine would.

The settling run also lasts until the model's error stays within 5 ps of its final value (1.13, 2.62 and
1.14 us after the step at tt, slow and fast). Read 1.47 us after the step, as before, the slow run gave
59.0 ps (CI run at f518a3f): the preset leaves the compensator's slow node at V_mid, 36 mV from the
lock point, and the pump offsets g times what is left of it with about 28 ps a millivolt while the node
follows with tau_s. Read after that tail it gives 10.6 ps, of which the bench attributes +6.3 ps to the
compensator's input over the last 20 cycles (doc/failures.rst).

`make loop-full CORNER=tt` runs the whole transistor deck (`bench/loop_full.sp`) with the logic from
reset, outside CI, at the ten-cycle runs' 10 ps step. It starts as the ten-cycle run does, with the ring's
output pair and the div2 master latch held apart while the operating point is found and each HBT's dtemp
from the ten-cycle deck's operating point at the preset codes; that start has not been run in the whole
deck yet. The runs below started from a seed run that ramped the supplies at the typical corner. Its one run at tt
(commit c8db081) stopped ngspice at 2.291 us of its 3 us, on the bias block's start-up npn, after about
5450 CPU s of simulation (plus 300 for the seed run), before the logic declared lock. Up to the stop the
logic ran its trim search to trim 7 and its band search, released the preset and raised pump_en at
991 ns, and the loop pulled in from -3.72 ns at the release to 79 ps at 1.8 us and 24 ps at 2.28 us;
both supplies drew 37.06 mW over its last 200 ns. The lock flag needs a first 32-cycle window and four good
ones after pump_en, with 64 cycles of phase_ok, so it was due at about 2.6 us, and the gate had not
opened. The run did not fall back to a smaller step, which would have taken about 2 more CPU hours.
A second run at tt in this stop, with a bias start-up that kept its sense npn out of saturation (not
kept, see doc/failures.rst), took the seed run's fallback to 8 ps and stopped ngspice at 2.29139 us, on
the retime flop's npn13G2v, after 8021 CPU s with its seed run. It too released the preset at 991 ns
with trim 7, and the divided edge stood 112 ps after the reference edge at 1.8 us and 62 ps at 2.28 us,
still short of the lock flag. The two runs stopped within 1 ns of each other on different devices, and
the cause was not found. Neither run took the logic's later first trim search, which moves the release
by about 0.9 us (the target now runs for 4 us).
The target now falls back from 10 to 8 ps when ngspice stops, and `STEP=8e-12` starts it at 8 ps. A run
at 10 ps in the next stop, on the logic's later counts, passed 2.37 us (beyond the earlier stops) after
about 6500 CPU s and was then ended without a result by a process kill made in error, together with a
run at 8 ps that had passed 1.88 us; neither was made again, because a whole run takes about 3 CPU
hours.
A run at tt after the bias start-up of V5, with Icp at 1.1 times and the lower-offset compensator (tree of
commit 23cffc9, whose analog blocks are those of this tree), took 173 CPU minutes with its seed run. The
logic ran its trim search to trim 7 and its band search and raised pump_en at 1.861 us, and the loop
pulled in from -5.14 ns at 1.9 us to -527 ps at 2.2 us, 123 ps at 2.5 us, 39 ps at 3.0 us and 28 ps at
3.15 us, still falling by about 0.6 ps a cycle, with vctrl at 0.593 V and both supplies drawing 37.2 mW over
its last 200 ns. The run at 10 ps and then the run at 8 ps both stopped ngspice at 3161.4 ns, 0.23 ns after
a reference edge, on the retime flop's npn (xqmc), before the lock flag rose, so the gate never opened
and no output cycle was checked.
The same target on the tree of 722f202 (the same analog blocks) ran through its 4 us at 10 ps without a
stop, in 7249 CPU s. pump_en rose at 1861.4 ns again and the error came to +84 ps at 3.0 us and +13.2 ps
at 3.9 us, with 37.29 mW over the last 200 ns, but the lock flag never rose, although every 32-cycle
window from 1.871 us counted 31 or 32 divided edges. So the gate never opened in that run either.
A run of the same target on the tree of e7cd7dd (7572 CPU s, 4 us, +13.5 ps at the end, 37.29 mW) saved
the PFD's check nodes and the logic's pins, and `bench/logic_replay.py` replayed the pins through the
RTL: the windows were good from 3471.2 ns, but phase_ok never rose, because the divided clock reaches the
PFD as a 0.452 ns pulse that the PFD's rc check chain swallows. A PFD that starts each check chain from
a flop was tried and reverted (doc/failures.rst), so the flag and the gate stay open items
(signoff/pending).

![lock transient](doc/lock_transient.png)

`doc/lock_transient.png` is made by `measure/plot.py` in the loop bench's tt settling run of that CI run.
`doc/vco_tuning.png` (all 16 bands at the trim each corner picks) is made by `bench/vco_plot.py` from the
tables that the vco bench writes. `doc/phase_noise_slow.png` is made by `make noise`.

## Model and logic

The model (`model/`, see its README) is real-number SystemVerilog, one block a file, around the real
logic of `rtl/` in Verilator. The model bench (`bench/model.py`) characterises every block through the
corner's header and netlist with the real bias block (`bench/char/`), fits the parameters, and runs the
model: bandwidth and peaking over every even N from 16 to 30 at each N's own band and lock point by
phase-modulating the reference, with the python-control transfer function of the same parameters printed
beside them; the settling time over all 56 changes of N plus a write of N during the trim search; and
seven cases with assertions on lock, gating and band choice (a stopped reference, an N that no band
reaches, writes of N during the search and during acquisition, and the two drift cases). The bench
also measures the tuning path's pole by an AC run at bands 0, 7 and 15 (tune_pole_band0_mhz,
tune_pole_band15_mhz and their ratio to the largest bandwidth, tune_pole_ratio_min). The model's
oscillator, though, follows Vctrl through the ring's own step response: at the lock point of every even N
from 16 to 30, at the band and trim that the model's searches pick on the fitted law, a transient of the
transistor ring settles for 60 ns and then takes a 20 mV Vctrl step across the lock point for 100 ns. Its
settled slope sets the band's slope factor, and a dead time, a lag and two lags side by side are fitted to
the frequency's path (step_cpu_s).
The TCC's compensator is measured by a DC sweep of its input (the fast node from -300 to 300 mV about
the slow node held at vctrl, `bench/char/tcc_law.sp`), and the model interpolates that law. G is the
law's slope at zero difference, which the linear transfer function uses, and the comparator lag is
fitted to the AC response with that gain held. A V-to-I with a coarse filter (a `bypass` input) also gets its filter's share and time constants measured
and an eighth case, a start on the first cycle after reset; the first-cut V-to-I has none. The runs at N = 16
and 30 go on with a 30 mV step down to below the measured span, which no fit uses, and the bench checks
the model's oscillator on the same Vctrl against the ring there: the slope over that step
(osc_slope_error_pct_n16, osc_slope_error_pct_n30) and the step's area and largest difference of shape
in 2 ns windows (the worse of the two is osc_step_error_pct), each against 10%. At slow it also runs the noise budget (`bench/noise.py`), an
estimate from the ring's impulse sensitivity (34 charge kicks in one transient) and `.noise` at eight held
points of the cycle, 21 frequencies from 10 kHz to 100 MHz (5 a decade). The tuning path's noise is referred to Vctrl
with its gain at each frequency from an AC run at the same points, and the pump, Rz, TCC, reference and
divider noise go through the fitted loop's transfer functions. It prints a table by source beside the
plan's allocation, and `make noise` draws the same sources in `doc/phase_noise_slow.png`.

The logic bench (`tests/logic/run_bench.sh`) runs the reset test in Icarus and then a self-checking
bench in Verilator that closes its loops around the model's blocks with their nominal parameters, with
25 cases (doc/logic.rst). The logic drives `coarse_bypass` for 88 reference cycles after reset and holds
the first trim search until cycle 104, for a coarse filter in the tuning path. The first-cut V-to-I has
no such filter, so in the transistor decks that output drives nothing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` describes it).
It is not part of this repository. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything which failed stands in `signoff/pending`, which is the one list of unmet figures and of
rows, cells and faults not built yet.

## Use

Set-up needs the IHP SG13G2 PDK at `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its code models,
Verilator, Icarus Verilog, Yosys, and Python 3 with the packages in `requirements.txt`.

| command | what it does | CPU time |
|---|---|---|
| `make layout` | draws the ring and band bank into `build/gds` (KLayout scripts run with `$PYTHON_EXE`) | seconds |
| `make extracted` | the sign-off tool's extraction of the drawn cells (`signoff extract`), fingers joined into `build/merged`, which every bench simulates | under a minute |
| `make pfd` | builds the logic and runs the PFD bench at tt | about 2 minutes |
| `make logic-bench` | the logic's reset test and its self-checking bench around the model | about 2 minutes |
| `make vco`, `make pump`, `make preset`, `make powerup` | one block bench at tt (`CORNER=slow` or `fast` for the others) | 1 to 8 minutes |
| `make model CORNER=slow` | characterisation, the ring's steps, fit, the model's rows and the noise budget | about 10 minutes (7 at tt and 9 at fast, of which the ring's steps take 4 to 6), twice that with every core busy |
| `make loop` | the loop bench at tt: fits, ring step, settling run and ten-cycle run | about 14 to 17 minutes, twice that with every core busy |
| `make loop-full CORNER=tt` | the whole transistor loop from reset through lock, outside CI (`STEP=8e-12` for the first step) | about 3 to 4 hours |
| `make noise` | the noise budget by hand at slow, and its plot | about 3 minutes |
| `make crossings` | every block bench at the four crossing corners (doc/crossings.rst), outside CI | about 45 minutes |
| `make test` | builds the logic and the extracted cells, runs the Python tests, runs `signoff run` whole on signoff/osc.toml and signoff/pll.toml, two runs at a time (`SIGNOFF_JOBS=2`), and prints `signoff/pending`; `.ci/run` calls it | about 140 CPU minutes, some 65 minutes (CI run at f518a3f) |

## Layout

| folder | contents |
|---|---|
| analog/ | one subcircuit a file; `divchain.sp` and `pll.sp` are the levels above the leaf blocks |
| layout/ | the drawing scripts of the ring and band bank, the finger joiner of their extraction, the layout picture script |
| bench/ | ngspice decks of the block benches and the loop, the model bench with its characterisation decks (`char/`), the noise budget with its decks (`noise/`), the crossing runs (`crossings.py`, `crossings.toml`), the tuning-curve plot script |
| rtl/ | the control logic and its d_cosim wrapper |
| model/ | the real-number model and its runner |
| measure/ | edge, phase, lock, spur, power and HBT measurements on ngspice raw files |
| tests/ | tests of the measurements, the fits, the model runner and the noise budget, the logic's reset test and bench; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | blocks and ports, loop values, logic, design review, design failures, crossing runs, plots |
| signoff/ | the two configurations (pll for every row, osc for the drawn ring and band bank), the locked limits (equal copies of the project's locked files) and the pending list |
