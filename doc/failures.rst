Design failures
===============

Each entry is a try that did not work, with its cause and the fix that stands in the design now.

Closed loop
-----------

Operating point of the whole core failed
   With every block in one deck the operating point ended in NaN from the self-heating node of an npn13G2
   during gmin stepping, and source stepping failed too. A shunt of 10 GOhm from every node to ground
   (``option rshunt=1e10``) lets gmin stepping finish. It leaks 60 pA from a 0.6 V node, which moves the
   control voltage by about 1.5 mV/us with the pump off and is far below the pump's correction.

Transient stopped at the first reference fall after reset
   With a 4 ps maximum step the loop deck stopped at exactly 15 ns ("timestep too small", 5e-24 s) on
   whichever HBT was nearest to its limit, at the reference's falling edge after the logic had come out of
   reset. A 10 GOhm shunt, a smaller breakpoint limit and a start-up sense transistor of another kind all
   failed the same way. A 5 or 10 ps maximum step or a tighter reltol ran through. The cause inside
   ngspice's event handling was not found, so the loop bench checks that every run reaches its end time.

Outputs of the logic read 0 at the operating point
   d_cosim starts every output at 0, so the preset and the clear are low while the operating point is
   found and the control voltage floats. The deck starts the filter and TCC nodes at 0.6 V with ``.ic``,
   and the logic asserts preset at its first reference edge.

Replacement start-up sense device in the bias block
   An lv NMOS in place of the start-up sense npn released the kick before the core had settled at -40 C,
   and the operating point landed at 13 uA instead of 20 uA. The npn stays.

Transient stopped a few ns after the gate opened
   Two loop runs at a 10 ps step stopped with "timestep too small" at 1.458 and 1.466 us, on an HBT of the
   retime flop or the ring, 6 ns after the logic declared lock and released the clear. The loop itself had
   locked by then (phase error within 50 ps of its final value from 0.86 us after the release). The
   power-up bench opens the same gate cleanly at an 8 ps step, so the loop run now ends 1.25 us after the
   release, before the logic's lock declaration, and the gate opening stays with the power-up bench.

Initial phase error read 3 ns instead of 1 ns
   The first loop run shifted the whole reference to set the phase at the release edge. The band and N
   writes then moved with the reference, so the ring and divider history changed and the measured error
   at the release was 3.2 ns. The reference now runs unchanged up to the release edge, which alone moves
   to 1 ns after the divided edge found in the pre-run.

Benches named a run folder in their includes
   The block benches included ``../../main/analog/...``, a path that exists only beside the helpers' run
   folders. The sign-off run on a clean clone refused the vco and power-up decks. Every bench now
   includes ``../analog/...``, relative to bench/.

Run time of the transistor loop
   At a 4 or 5 ps maximum step the loop ran at about 3.5 s of CPU per simulated ns, so the 1.5 us of
   settling would have taken about 90 minutes. The step is bounded at 10 ps (33 points a cycle at
   3 GHz), which halves the time.


Bias block
----------

Junction areas written in the wrong unit
   The first netlist gave ``as=4u`` for a 10 um wide hv PMOS, which the
   model reads as 4 square millimetres. The operating point was still right,
   but the transient start-up ended in a state with 2 mA in every output and
   V_mid at 2.4 V, because the huge drain junctions charged for microseconds.
   Junction areas are now given in square metres (``as=3.4p``), computed with
   the kit's own finger formula.

Start-up sensed on the delta-Vbe side never let go safely
   The start-up sense transistor first took its base from the 8x emitter
   node, where it carries only 1/8 of the core current (about 0.75 uA). Its
   vdd pull-up of 0.3 to 0.5 uA left less than a factor of two of margin at
   the fast corner, and the kick node floated to -0.27 V while vdd ramped.
   The sense transistor now copies the 1x transistor (about 6 uA), and the
   pull-up is 0.6 to 1.4 uA, so release needs the bipolars to conduct and
   keeps a factor of five.

Slow approach after the start-up releases
   With a 1 um by 1 um start-up NMOS the core reached 2% only after 440 ns
   at the slow corner, because the start-up current of about 20 uA slews the
   gate line of the thirteen mirror outputs (about 2 pF). A 2 um wide device
   cuts that to 300 ns at the slow corner. A 4 um device gave no further gain
   because the overshoot then decays with the loop time constant (about 60 ns).

Operating-point message from the HBT model
   The first operating point of a temperature run prints "The temperature
   limiting function received NaN" during gmin stepping. It comes from a
   trial iteration of the self-heating node of npn13G2, and the converged
   point agrees with the end of the start-up transient to 0.02%. A nodeset
   on the core nodes suppresses it at 27 C but not at -40 C, so the bench
   carries none.


Start-up sense npn saturated
   The start-up sense npn works into a weak pull-up smaller than its copy of Q1's current, so it sits at
   a Vce of 8 to 14 mV once the core runs, and most of the simulator's step stops fall on it. A start-up
   in which the sense npn worked into a PMOS diode, a PMOS copy worked against a weak pull-down (done),
   and an lv NMOS grounded the kick gate once done rose kept the sense active (Vce 0.48 to 0.72 V) and
   started from zero at -40, 27 and 125 C at every corner within 0.06% of the operating point (bias
   bench). It was not kept: with it the model bench's divider characterisation at fast found no
   operating point at any of its four node shunts (1e8 to 1e11 Ohm), nor with more source or gmin steps,
   while the first-cut start-up finds one by source stepping. A stronger pull-down on done (0.15u/2u
   against 0.15u/10u) restored the operating point but left done near 0.3 V and the kick on at -40 and
   27 C, with I_ref up to 4% off. The first-cut start-up stood until the next design.

   The start-up now in the block keeps the sense npn on a PMOS diode, mirrors its current into an NMOS
   diode (done), and a copy of that grounds the kick gate against the weak pull-up. It starts from zero
   in 259 to 299 ns at -40, 27 and 125 C at every corner and settles within 0.034% of the operating
   point's I_ref, the sense npn stays active (Vce 0.48 to 0.72 V) and the kick device is off (Vgs 27 mV
   or less) at lock (bias bench). Its extra devices redraw every later device's mismatch sample, so the
   pump bench's worst sample at slow read 103.3 ps with the first-cut pump, which the compensator's
   offset (see Pump) mends. The divider deck's lost operating point at fast was the deck's own (see
   Divider characterisation without an operating point at fast).

   A second start-up (branch bias2) keeps the sense npn on a PMOS diode, mirrors its current into an
   NMOS diode (done), and a copy of that grounds the kick gate against the weak pull-up. It starts from
   zero in 259 to 299 ns at -40, 27 and 125 C at every corner and settles within 0.034% of the operating
   point's I_ref, the sense npn stays active (Vce 0.48 to 0.72 V) and the kick device is off at lock
   (bias bench). Its extra devices redraw every later device's mismatch sample, so the pump bench's worst
   sample at slow read 103.3 ps with the first-cut pump, which the compensator's offset mends (see
   Pump). It is the start-up in the tree. With it, Icp at 1.1 times and the lower-offset compensator
   together, the loop bench first locked at tt and slow (static phase error 2.9 and 57.1 ps, model error 5.2
   and 8.0%), but at fast the settling run stopped ngspice at 1.362 us on the reference buffer's input
   node (timestep too small) with the first node shunt, and after a retry with the next shunt (which the
   bench now makes) the ten-cycle run did not correct: its divided periods ran 10.04 to 10.095 ns and the
   error went from -231.9 to +424.8 ps while vctrl rose 9.5 mV, so locked read 0. The model bench held
   rows 4 and 6 with the three changes at every corner (4.655 to 4.963, 4.146 to 4.328 and 5.047 to
   5.393 MHz, peaking 1.142, 1.469 and 1.218 dB at tt, slow and fast), and the oscillator, preset, PFD
   and power-up (tt) benches held their rows. The fast ten-cycle run's drift was the bench's, not the
   start-up's (see Steady run skipped at fast under Loop bench), and with that mended all three lock.

Oscillator (vi, bandbank, ring)
-------------------------------

Ring latched instead of oscillating
  Three differential stages wired straight through are non-inverting, so the first try settled to a
  static state. Stage 1 now takes its inputs crossed.

Operating point of the ring bench failed with NaN
  An ``.ic`` on a follower output, and ideal tail current sources, made the operating point fail
  ("temperature limiting function received NaN" from the HBT self-heating model, then gmin and
  source stepping failed). The bench now starts from the plain operating point and kicks the ring
  with one 100 ps current pulse into ``osc_p``.

Parasitic oscillation with differential load capacitors
  With the stage capacitance placed between ``op`` and ``on`` only, the common mode was unloaded and
  a 30 GHz parasitic oscillation rode on the waveform at low tail current. The capacitors now go
  from each output to vcc.

Frequency grew slower than the tail current
  With PMOS-only loads the frequency rose 2.2 times for 3.2 times the current. Near threshold the
  triode load clamps the top of the swing, so the low bands ran fast. A fixed rppd in parallel with
  the replica-controlled PMOS carries most of the low-current load and fixed the low end. The rest
  of the compression comes from fixed delays (followers and the HBTs themselves), about 8 ps a
  stage, which more follower current or a larger emitter did not remove.
  The remaining exponent (d ln f / d ln I about 0.8) is made up in the V-to-I. ``I_b R_v`` is 1.75 V
  instead of 2.27 V, so Kvco/f comes out near 0.44 /V at ``V_mid`` and the adjacent bands overlap
  by more than the plan's 13%.

rppd too short for its nominal value
  A short rppd (under 2 um) carries 2 x 35 Ohm um / w of contact resistance, so resistor loads
  sized from the sheet value alone came out 20 to 30% high.

Bench operating point slow at the cold corner
  At the fast corner (-40 C) every transient's operating point fell back to source stepping and the
  bench took 4.7 CPU minutes. ``.nodeset`` values fixed the cold corner but broke the operating
  point at tt and at the slow corner. ``.option rshunt=1e12`` in the bench halves the cold-corner
  operating point and leaves tt unchanged. The Vctrl mid point is now run on bands 0, 5, 10 and 15
  only.

Range at the slow and fast corners (spot check, ideal 20 uA bias)
  tt gives 1.32 to 3.36 GHz, slow 1.04 to 2.56 GHz and fast 1.75 to 4.51 GHz, so the ring's
  current-to-frequency gain moves by -22% and +32%, more than the 25% that the tail range
  absorbs. Slow misses 3.0 GHz and fast misses 1.6 GHz. This is still open.


Divider chain (div)
-------------------

Operating point of the whole chain
   The DC operating point of divchain did not converge (gmin and source stepping both failed), because every
   latch has a metastable balanced solution. The bench now ramps vcc, vdd, the bias copies and the divide code
   from zero in 1 ns, and the ring sources are referred to vcc, so the solution at t = 0 is all zeros.

Maximum time step
   With a maximum step of 10 ps the transient stopped with "timestep too small" at the div2 input followers.
   A 5 ps maximum step runs cleanly and costs about 1.7 s of CPU per ns of the whole chain.

Scalars lost between transient runs
   Vectors made with let belong to the current plot, and each tran opens a new one, so the running HBT maximum
   only covered the last run and the frequency sweep stopped after its first point. Scalars that span runs
   are now kept in control variables (set) and read back after each tran.

Start-up edge counted as a period (slow corner)
   At the slow corner the first output edge after 2 ns was still a start-up edge, so N = 16 read as 8 and then 16.
   The ratio is now taken from the second, third and fourth rising edges after 2 ns, and the two periods must agree.

Level shift pair in saturation, then above 1.6 V
   The hv PMOS diodes on vcc sit 1.25 V below vcc at 100 uA, so the steering pair, driven straight from the input
   followers, had 0.46 V of forward base-collector bias and a slow turn-off. A 0.4 V drop in a resistor after each
   follower (bypassed by a 24 fF cap) cured that, but the idle collector then rose to about 0.55 V below vcc over an
   emitter 0.4 V lower, and the npn13G2 pair reached Vce 1.63 V at tt and 1.71 V at the fast corner. The pair is
   now npn13G2v, and the bench prints its Vce apart (hbtv_vce_max_v).

Mirror ratio of the tails
   sg13_lv_nmos at L = 0.5 um (and at 1 um) gives 13% more current at the tail's 0.8 V than the 0.46 V of its
   diode, so the unit ratios alone set the swing 13% high. Load resistors are sized on the measured current, and
   the gate reference of the 2/3 cell (whose leg sits at the diode's own drain voltage through an hv cascode) is
   sized for mid-swing of the measured latch swing.


Pump, filter and TCC
--------------------

Comparator clip and G cannot both come from a pair's tail
  A degenerated hv PMOS pair reaches its clip only when fully steered, and its
  extrapolated linear range is at least 2 n U_T (67 mV) times (1 + gm R / 2).
  G = 0.7 mS with a 35 uA clip asks for 50 mV, so a plain degenerated pair
  gives either G or the clip. The comparator was changed to two flipped
  voltage followers (input device at a fixed 10 uA, shunt NMOS carrying the
  signal) with rppd between the sources, so G = 2/R and the knee sits at
  2 x 17.5 uA. Above the knee the output grows by at most the 10 uA of the
  input device, so the output at 100 mV is 46 uA.

hv PMOS threshold misread
  The first sizing read v(source) as V_SG with the gate at 0.6 V, so hv PMOS
  V_SG looked 0.6 V larger than it is (0.7 to 0.9 V near 20 uA, not 1.3 to
  1.5 V). The first flipped follower had a PMOS shunt whose gate then sat above
  the input source and cut the input device off. The shunt is an NMOS now.

Flipped follower too slow, then ringing
  With the shunt and output copies (hv NMOS, 20u/4u) on the input device's
  drain, the local loop crossed over near 7 MHz (loop gain is
  gm2 x R/2, only about 0.25). An lv PMOS follower between the drain and the
  shunt gates removed that load, which made the loop ring at about 30 MHz with
  100 fF on the drain node. 300 fF gives a clean step. The comparator still
  lags by about 17 ns at 4 MHz (open problem).

dn current fell with vctrl
  The lv NMOS dn source (2u unit, L = 2u) lost 6% between vctrl = 0.85 V and
  0.35 V because of DIBL. A cascode biased from a quarter-width diode, and a
  matching cascode in the diode leg, hold the dn current within 0.7% over the
  window.

Wide up switches added a fixed charge each cycle
  hv PMOS steering switches of 40u and 80u delivered -8 and -37 fC a cycle
  against the dn side, because both switches sit near cut-off while up and upb
  cross. 14u switches leave about -3 fC (-12 ps).

Output imbalance of the comparator
  The output copy on the slow side drives cz (0.35 to 0.85 V) while its
  reference device sits at 1.0 to 1.5 V, so the output at zero input was
  +0.4 to +0.9 uA. The PMOS output mirror is 39u against 40u, which centres the
  imbalance (+0.24 uA at 0.35 V, -0.2 uA at 0.85 V).

Bench details
  tran 2p forced a 2 ps step and took 30 s a point; tran 50p takes about 2 s.
  Vectors made in the op plot are gone after tran, so the bench carries its
  results in shell variables. The clip test missed its 100 mV crossing at the
  slow corner (tau_s longer) in an 80 ns run; the V_mid run is now 150 ns.


Reference path, PFD, output buffer and retime
---------------------------------------------

PFD reset delay cell doubled the pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A ``sg13g2_dlygate4sd1_1`` after the reset gate gave up and dn pulses of 480 to
520 ps at zero phase offset. The kit flip-flop's own reset-to-output time is
about 280 ps, because the reset reaches ``Q`` through the master latch while the
clock is high. The delay cell was removed and the reset gate became a
``sg13g2_nand2_2`` on ``Q``, which gives 344 ps at tt.

Pump pair skew of 100 ps
~~~~~~~~~~~~~~~~~~~~~~~~
``upb`` was first taken from ``Q`` through an inverter and a buffer while ``up``
came from ``Q_N`` through one inverter, so ``upb`` fell 100 ps after ``up`` rose.
Each output now has one inverter, on ``Q_N`` for ``up`` and on ``Q`` for ``upb``,
and the weaker inverter on the earlier net brings the skew to 18 ps (rising)
and 26 ps (falling).

Altered source delay had no effect
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first PFD bench ran one transient per offset and changed the divider delay
with ``alter``. Every offset printed the same widths, because the change did not
reach the source and the measures kept their values. The bench now runs a single
transient with a PWL divider whose offset changes from cycle to cycle.

Comparison in a control block wrote a file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``let x = a > 0.6`` in an ngspice control block is an output redirection and
wrote a file named ``0.6``. Comparisons use ``gt`` and ``lt``.

Bias node took 30 ns to charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 1 um long hv NMOS mirror fingers the outbuf tail (70 fingers) put about
0.7 pF on ``i_b``, which the 20 uA input charged in about 30 ns, so the power
figure was taken before the tail had settled. The fingers are now 1 um by
0.5 um, with a quarter of the gate area, and the bias settles within 5 ns of
the current.

Bump on the closed output when the gate opens
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the gate closed, the clock pair's common emitter floated 110 mV above its
working level. Its discharge when the gate opened took current from the output
and put a 90 mV bump on ``clk_out``. A 20 uA keep-alive sink on that node
lowers the bump to 44 mV, and 37 mV once the clock pair went from Nx=2 to Nx=1, at the cost of a 4 mV ripple on the closed output.

Ideal current into an HBT emitter at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A device check that forced a DC current out of an ``npn13G2`` emitter failed
every operating point method. Emitter currents are now set by a resistor, and
in benches by a current source that ramps from zero with the supplies.

Operating point with ideal sources on the gate pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A small-signal deck that held ``gate_p`` and ``gate_n`` of outbuf on ideal
voltage sources, and ``osc_p`` and ``osc_n`` of both blocks at 2.35 V, failed
every operating point method on the first clock-pair HBT. The same blocks
converge at full supplies when the gate pins are driven through resistors,
or by retime as in the power-up bench.


Logic
-----

vlnggen named the library ".so"
   The first try passed only ``.sv`` files to ``vlnggen``. The script takes the
   library name from the first argument that ends in ``.v``, so with no such
   argument it would fall back to an empty base name. The fix is to keep the
   co-simulation wrapper as ``rtl/cosim/pll_logic_cosim.v``, which also keeps
   it out of ``read_slang rtl/*.sv``.

read_slang took the wrapper as its top
   With the wrapper in ``rtl/*.sv``, slang elaborated only its auto-detected
   top (``pll_logic_cosim``) and ``synth -top pll_logic`` failed with "module
   not found". Moving the wrapper to ``rtl/cosim/`` fixed it.

Gray decode rejected by Verilator
   ``^gray[7:i]`` in a loop is a part select with a variable bound, which
   Verilator refuses, and a loop that reads its own result trips ALWCOMBORDER.
   The decode is now an XOR of the Gray value shifted by 1 to 7.

Transient stopped at 140 ns
   ``tran 20p 5u`` (maximum step 20 ps by default) stopped at 140.3 ns with
   "timestep too small ... vss#branch" and 2.5e-23 s. Maximum steps of 2, 5,
   10, 30, 50, 100, 200 and 500 ps and 1 ns ran through, so it is a clash of
   step size and event times near the d_cosim output truncation, not a logic
   fault. The bench bounds the step at 1 ns and checks that the run reached
   its end, because ngspice still ran the measures on the 140 ns of data.
   The cause inside d_cosim was not found.

Outputs at 0 until the first reference edge
   ``d_cosim`` starts every output at 0, and Verilator starts every flop at 0
   and sees no reset edge when ``rst_n`` is low from time 0. A reset pulse that
   falls at 2 ns did not help, because the reset synchroniser's output is
   already 0. The outputs take their reset values on the first reference edge
   (5 ns in the bench). Left as is and documented; the loop deck should put
   its first reference edge early.

A missing library is not fatal
   With a wrong ``simulation`` path ngspice prints "d_cosim failed to load
   simulation binary" and runs on with every output at 0. The bench counts
   measures that did not run, so the figures cannot pass silently.


Measurement code
----------------

ngspice sffm parameter order
   A phase-modulated test clock written as ``sffm(vo va fc mdi fs)`` ran at
   100 MHz, because ngspice orders the source as ``sffm(vo va fm mdi fc)``
   with the carrier fifth. The deck ``tests/cases/pm_clock.sp`` now gives the
   modulating frequency third and says so.

Stand-in HBT without parameters
   A resistor stand-in for npn13G2 in a test deck stopped ngspice with
   "Mismatch: 0 formal but 1 actual params" on ``Nx=1``. The stand-in
   subcircuit now declares ``params: nx=1``.

Spur read high after a plain detrend
   Removing the mean period with a straight-line fit and then taking the
   Fourier amplitude at 100 MHz read a 0.05 rad tone 0.33 dB high over four
   reference periods (0.05 dB over ten), because a tone over whole periods
   still correlates with the fitted slope. The ramp and the tone are now
   fitted together, which is exact for a pure tone.

False slip at the end of a run
   The last reference edge of a record, whose divided edge falls after the
   end of the run, read as a missing edge and a -0.7 period error, so a
   locked loop lagging by 0.3 period read unlocked. Only reference windows
   that lie wholly inside the record are now counted.

Power-up bench (bias, oscillator, retime, outbuf)
-------------------------------------------------

Step limits of 10 ps and more stop the run
  With the whole oscillator in the power-up deck, a maximum step of 12, 15 or 20 ps, or no limit at
  all, stopped the transient with "timestep too small" between 125 and 135 ns, in an HBT of the
  bias, the ring or the divider, while the bias start-up lifts V_mid. ``rshunt=1e10``, gear
  integration and ``xmu=0.45`` did not help (the last two failed earlier). A 10 ps limit passed that
  point but stopped 2.9 ns after a release at 302 ns, and passed with the release at 280 ns, so it
  was not used. 8 ps passed at both release times, and 5 ps passed at 300 ns. The deck uses 8 ps.
  The release at 300 ns leaves undamped trapezoidal ringing of about 1 mV on the enable inputs of
  retime, which may be where the 10 ps runs lose convergence. That was not proved.

A 700 ns release costs more than 7 CPU minutes
  The deck holds about 160 PSP devices, and their evaluation takes 80% of each Newton iteration
  (about 2 ms an iteration, 6.4 ms a 10 ps step). A release at 700 ns would need 71,000 steps. The
  release was moved to 280 ns, about 110 ns after the ring reaches full swing (171 ns) and once
  V_mid has settled. The band bits come from a source instead of four kit buffers, and the bias
  pins of the blocks left out end in resistors instead of diodes, which removes 19 MOS devices.
  KLU and looser vntol and abstol saved under 5% each and were left out.

The ring starts without a kick
  The closed gate loads osc_p and osc_n unequally during the ramp. That seed grows to full swing
  within about 4 ns once the tails carry current (near 168 ns), so the power-up deck carries no
  start kick.

Step failure after the gate opens, traced to the retime switches
  The power-up deck with its release at 302 ns stopped at 304.455 ns on the retime flop's clock buffer
  at a 10 ps step. Both enable switches of the retime flop were driven straight from complementary CMOS
  and were off together for about 150 ps, so the enable tail fell from 0.36 to 0.024 V and the master's
  input base rose 143 mV above vcc. The switch pairs (enable and clear) are now make-before-break. A
  second stop 6 ns into the open gate remained at 10 ps with self-heating on and with every HBT's
  self-heating replaced by its own temperature rise, so the thermal network is not its cause. At 8 ps
  the fast corner stopped at 111 ns during the bias start-up, and at 6 ps all three corners ran through.
  The deck now runs at a 6 ps limit, through the gate opening and more than 20 output cycles, with
  self-heating on. The mechanism inside ngspice was not found.

Power-up run at the reset trim
  The deck held trim 8, the logic's reset code, at every corner, so at slow the ring ran at 2.55 GHz
  when the gate opened. The deck now runs the logic's trim search before the power-up run: four short
  ring runs at band 15 with vctrl at V_mid, each counted as the logic counts and the bit kept below 32,
  then the counted code nearest 32. It picks 7, 12 and 1 at tt, slow and fast, the codes of the loop
  bench. The deck's own ``.param vdd=1.2 vcc=2.5`` line went with it. That line never set the corner's
  supplies: signoff repeats the corner's values after the deck's own lines, and the later line holds.
  An operating point printed from the slow pump and power-up decks of the clean-clone CI run reads
  1.14 and 2.375 V, so the other deck benches, which keep the line, run at their corner's supplies.

Trim search runs on the whole power-up deck found no operating point
  Search runs that start from the operating point at full supply failed at tt with the divider,
  retime and outbuf in the deck (NaN on the bias HBT's thermal node in gmin and source stepping), with
  shunts of 10 GOhm to 100 MOhm, with the three blocks present but unpowered, and with nodesets of 0 V
  on all 64 HBT thermal nodes (the operating point was then found, but the transient stopped on its
  first step). With the three blocks left out the runs converged at every corner, so the search runs
  load the ring as the vco bench does, through ``.if`` on a deck parameter and ``reset``. Holding
  vctrl at the bias block's V_mid through an ideal buffer in the power-up run as well read V_mid at
  the release as 0.622 V at tt, against 0.606 V with vctrl at 0.6 V (both at trim 7). That was not
  explained, so the power-up run keeps its fixed 0.6 V.

Range trim and oscillator
-------------------------

No operating point at -40 C with the real bias block
  With the bias block in the oscillator bench the operating point failed at the default shunt, with the
  self-heating node of an npn13G2 at NaN. ``rshunt=1e10`` on every node cures it, and the fast corner
  still falls back to source stepping. The characterisation decks of the model bench retry a deck
  whose operating point fails with other shunt values and say so in a note.

Fast corner frequency floor at low tail current
  With 707 Ohm loads the swing fell below the replica's 300 mV at the lowest tails, so the ring turned
  RC-limited. Band 0 read 1.646 GHz at 0.35 V and the overlap 7.6%. The loads and the replica
  resistor are now about 1.1 kOhm.

Trim step 7 to 8 of only 6% of current
  The mirror ratio ran about 3% above nominal at codes 0 to 7. The input-side legs were resized to
  7.8 um fixed and 7.7 um switched, which gives 8.6%.

Pole of the tuning path at 9 MHz
  The bank diode's transconductance against every tail gate gave 29 degrees of lag at 4 MHz at
  band 15. The tuning current was doubled into a 2.2-unit diode, which leaves about 20 degrees at band
  15 and 11 degrees at band 0 at 4 MHz at tt.

Pump, comparator and V_mid buffer
---------------------------------

Comparator lag of 17 ns
  The follower was a third pole inside the comparator's loop and the 4 um mirrors were heavy. The
  follower is gone, the input devices carry 40 uA and the mirrors are short. The lag is now 1.5 to
  2.7 ns. The offset sigma rose to about 2.4 mV (ten samples at tt), against the plan's 0.67 mV.

Systematic offset of the short mirrors
  The short mirrors gave 7 to 12 mV of offset from unequal drain voltages. Diode cascodes, a
  wide-swing PMOS cascode mirror and a 6% trim of one output device bring it under 0.2 mV.

G halved in the first cascoded PMOS mirror
  Body effect with the bulk at vcc starved the fast side, so G halved and the offset reached -40 mV.
  The bulk is now at the source and the wide-swing cascode is biased from the tail node.

Peaking past row 4 at slow with the ring's own step
  With the model's oscillator on the ring's measured slope and step, peaking at slow rose from 1.469 to
  1.768 dB (N = 16 at band 0, and 1.69 dB at N = 26 to 30), because the ring adds 3 to 9 ns of dead
  time and a slower tail to the tuning path's pole (step areas of 13 to 25 ns at slow). In the linear
  loop of the slow fit, Icp at 0.9 and 0.8 times gave 1.43 and 1.45 dB and Rz at 1.1 times 1.48 dB, while
  G at 1.05, 1.1 and 1.2 times gave 1.35, 1.28 and 1.24 dB. G at 1.1 times (xrg l=18.6u, xrgt l=78.2u)
  raised the comparator lag at slow to 3.009 ns against 3 ns (pump bench), so it was not kept. The
  degeneration is now 8% lower (xrg l=19u, xrgt l=79.6u), which gives G 0.659 mS and a lag of 2.973 ns
  at slow.

Steering gates added 40 ps of static phase error
  The new pump_en steering made the dn pulse longer. A weaker NAND pull-up balances the edges between
  the slow and fast corners.

Dummy node slow to recover at slow
  A 40 uA replica buffer did not recover the dummy node within 40 ns after a lone pulse. Its tail is
  80 uA now.

V_mid buffer offset over the corners
  Unequal mirror drain voltages moved the buffer's offset from -4.6 to +4.1 mV across corners.
  Stacked-diode cascoded mirrors and a 4% centring trim give -0.2 to +2.6 mV.

Preset missed 100 ns at slow
  The slow-branch node trailed the buffer by about 50 mV through its switch. Wider switches bring it
  to 70 ns.

Comparator tail currents 10 to 15% high
  The drain conductance of long lv devices raised the tail currents. A cascode diode stack in the bias
  corrects it.

PFD
---

Reset pulse out of range at slow and fast
  Ending the pulses through the flops' own reset gave 244 ps at fast and 491 ps at slow, because the
  flop's reset-to-output time spreads about 2 to 1 over the corners. The pulses now end through a gate
  behind an RC delay (rppd and cap_cmim), which gives 276 to 460 ps.

phase_ok thresholds
  The first check dropped phase_ok at lags under 0.3 ns, and a longer delay of gates alone gave
  thresholds of 1025 ps at slow and 475 ps at fast. The check delays are now mostly RC and the checks
  sample the outputs, which gives 550 to 950 ps of either sign.

First PFD bench stopped at 112 ns
  Ideal sources on the steering drains stopped the transient with "timestep too small". The drains
  now sit behind 1 kOhm and 1 pF.

Quiet tuning path and swing loop, designed and not kept
-------------------------------------------------------

A quiet tuning path (vi and bandbank) and a new ring with a half-stage replica were designed to the plan
in this stop, each on the first-cut version of the other, and then run together in the oscillator and
model benches. They were not kept, for the reasons in the last two entries of this section, so the
tree holds the first-cut V-to-I, band bank and ring. The entries record what each design met.

The tuning path took the coarse current (80% of I_u) from i_b through a diode, a 530 kOhm rppd and about
3.2 pF (94 kHz) with a PMOS bypass switch and a half-size dummy, the fine current from a V-to-I biased
from the same filtered line with its own V_mid, degenerated mirrors (gm R 3.05 or more at tt and fast,
2.57 at slow and 125 C), a trimmed mirror behind an npn gate follower, and a bank diode of 15.5 units at
0.83 mA and 0.27 V. It drew 2.84 mW against the first cut's 0.93 mW. Its pole from Vctrl to a tail was
25.4, 33.9 and 41.9 MHz at band 15 (slow, tt, fast), 29.2, 38.2 and 46.6 MHz at band 0, and its (1/I)
dI/dV at V_mid 0.565 to 0.573 /V (tune bench of that design).

The ring took load PMOS at twice the minimum length (60u/0.26u), two-emitter pairs, 240 uA followers, a
replica of half a half stage with its resistor at 0.68 of the scaled value, a swing set point filtered to
10 kHz with a start-up bypass, and a swing amplifier with an hv NMOS pair of 32 um2 and a 240 uA tail.
It drew 3.1 mW more than the first cut at tt.


Tuning pole near 9 MHz with ringing near 100 MHz
  The first draft of the new V-to-I coupled its PMOS gate line to the follower nodes, and the follower
  loops and trimmed-mirror gates were slow. A small capacitor on the gate line, shorter shunt devices,
  20u/2u followers, wider band switches and an npn follower on the trimmed mirror's gates raised the
  pole to 25 to 42 MHz at band 15 (tune bench).

Tail current fell at trim 8
  Switching trim3 by dropping input width doubled the input leg's drop and starved the coarse mirror.
  trim3 then added a 0.93-weight copy of the output legs instead.

V-to-I compressed at slow
  The degeneration drops stacked on the followers' source-gate voltage left no headroom at slow. Wider
  PMOS units and resized shunts mended the middle of the window. The local slope still fell to 0.76 of its
  middle value between 0.35 and 0.40 V at slow.

Coarse filter too slow to start
  i_b alone charged a 10 pF filter capacitor. The filter then took 1 pF plus about 2.2 pF of gates behind
  530 kOhm (about 94 kHz).

Coarse current short at the first trim search
  With the bypass released 48 reference cycles after reset and the search at 64, the coarse current was
  0.49, 2.57 and 0.72% short of its final value at slow, tt and fast (bias overshoot, drains still
  moving, and the switch's charge on the gate line). A half-size dummy switch took back the charge, and
  the logic now releases the bypass at 88 cycles and starts the search at 104, which gives 0.23, 0.09 and
  0.06% (tune bench).

Follower Vce above 1.6 V
  The trimmed mirror's npn gate follower had its collector on vcc and reached 1.52 to 1.73 V. Its
  collector was moved to vdd (0.32 to 0.78 V).

One-emitter pairs in high injection
  With the longer load PMOS and a half-stage replica, one-emitter switching pairs entered high injection
  near 2 mA of tail and the ring died at slow. The pairs were given two emitters.

Band 0 above 1.6 GHz at slow with an exact replica
  The fixed delays at slow left band 0 above 1.6 GHz when the replica resistor was exactly twice the stage
  resistor. It was set to 0.68 of that, so the swing rose toward the low bands, and the followers were given
  240 uA to shorten the fixed delay.

Band steps slower than the search's wait
  With the first-cut band bank the new ring's frequency settled 53 to 78 ns after a band step (0.5%,
  swing bench of that design), against the search's 40 ns. The limit was the bank's gate line: newly
  switched unit gates draw their charge from iu, which recovers with about 10 ns at tt and 14 ns at
  slow. With ideal tail steps the swing loop alone settled in 4 to 13 ns.

Temperature drift three times larger with a half-stage replica
  Both designs, each alone, moved band 15 by 15 to 19% over -40 to 125 C at fixed codes, against 5.3% for
  the first cut at fast. The first cut's ring with only its replica doubled to half a half stage (and the
  bank's replica legs doubled) gave 16.5% at fast, so the half-stage replica's own behaviour, not the
  tuning path, causes it. The first cut's quarter replica ran its npn at a quarter of a stage's current
  density and above a quarter of the tail (its 5 um fingers against the units' 10 um), so its swing sat
  above 300 mV. With the half-stage replica the swing comes down to its set point, band 15 at trim 1 runs
  at 4.42 GHz at fast instead of 3.49, and the drift grows with it. Two emitters on the replica's npn
  pair left it at 16.7%. Such drift leaves no margin for the trim to hold from -40 to 125 C. Not mended
  (oscillator bench at fast on copies of the first cut, by hand).

Both designs together
  The two designs in one netlist did not start band 0 at 0.35 V within the oscillator bench's window at
  tt (the first differential crossing 2.9 ns after the kick), several 125 C drift points found no
  operating point, the model at tt read 5.47 to 5.71 MHz of bandwidth (Kvco/f above the first cut's at
  the low bands), and the oscillator check read -30% in slope at N = 30. They were not kept.

Pump
----

Wider fingers for 1.1 times Icp, then 27 units
  The first raise to 27.5 units used wider fingers than the units, and the down source came out 2.3%
  above its ratio with 3.1% mismatch, because the narrow-width effect differs between finger widths. With
  27 whole units (1.08 times the first cut, 268 and 271 uA at tt) the pump bench's mismatch samples read
  up to 98.9 ps at fast, and one sample at slow found no operating point, so the static phase error row
  could not be judged there. The sources stayed at 25 units, and Icp was raised through the bias block.

Pump input mirror in triode at slow
  The pump's input mirror ran at 0.255 V of Vds at slow against the 0.30 V it needs, so its ratio was
  0.94 at slow and 1.02 at fast, and a first raise to 1.1 units of the bias block's pump output gave only
  1.083. A wider hv cascode over it (16u against 4u) holds it in saturation, gives 0.965 to 1.010, and
  the 2.5% width trim went.

Icp at 1.1 times and the compensator's offset
  With the bias block's pump output at 1.1 units (Icp 270, 235 and 314 uA up at tt, slow and fast) the
  pump bench's worst sample read 107.0, 93.7 and 118.2 ps at tt, slow and fast. Splitting the charge of
  the worst samples showed the compensator's output imbalance through Rz as the cause (33.2 of 37.9 fC
  at fast), with an offset near 2.4 mV sigma against the plan's 0.67 mV. Offset runs with one device
  group's mismatch at a time put the short NMOS mirrors first (1.88 mV), then the input pair (1.39 mV).
  The mirrors now have 4.7 kOhm source resistors bypassed by 3 pF, and a 22 kOhm trim beside xrg returns
  the 8% of G that the degeneration took. Source resistors of 6.6 kOhm alone dropped G from 0.700 to
  0.619 mS, 2 pF bypass capacitors left the lag at 3.38 ns at slow, 5 pF made G peak by 2.6% near 10 MHz,
  and a 25 kOhm trim left G 1.1% low and peaking at 1.543 dB at slow. A pair of 1 um or 0.7 um length
  halved its share but lengthened the lag at slow to 4.18 and 3.78 ns, so it stays at 0.5 um. The worst
  samples now read 73.0, 67.4 and 86.0 ps at tt, slow and fast (pump bench) with the lag at 2.04, 2.85
  and 1.58 ns.

Pump input mirror in triode at slow
  The pump's input mirror runs at 0.255 V of Vds at slow against the 0.30 V it needs, so its ratio is
  0.94 at slow and 1.02 at fast, and a first raise to 1.1 units of the bias block's pump output gave only
  1.083. A wider hv cascode over it (16u against 4u) held it in saturation and gave 0.965 to 1.010
  without the 2.5% width trim. It is in the tree.

Icp at 1.1 times and the compensator's offset
  With the bias block's pump output at 1.1 units (Icp 270, 235 and 314 uA up at tt, slow and fast) the
  pump bench's worst sample read 107.0, 93.7 and 118.2 ps at tt, slow and fast. Splitting the charge of
  the worst samples showed the compensator's output imbalance through Rz as the cause (33.2 of 37.9 fC
  at fast), with an offset near 2.4 mV sigma against the plan's 0.67 mV. Offset runs with one device
  group's mismatch at a time put the short NMOS mirrors first (1.88 mV), then the input pair (1.39 mV).
  Source resistors of 4.7 kOhm on the mirrors, bypassed by 3 pF, and a 22 kOhm trim beside xrg that
  returns the 8% of G the degeneration took (branch comp2) brought the worst samples to 73.0, 67.4 and
  86.0 ps with the lag at 2.04, 2.85 and 1.58 ns. Source resistors of 6.6 kOhm alone dropped G from
  0.700 to 0.619 mS, 2 pF bypass capacitors left the lag at 3.38 ns at slow, 5 pF made G peak by 2.6%
  near 10 MHz, and a 25 kOhm trim left G 1.1% low and peaking at 1.543 dB at slow. A pair of 1 um or
  0.7 um length halved its share but lengthened the lag at slow to 4.18 and 3.78 ns. The degenerated
  compensator with its trim is in the tree, and the TCC fault still raises the peaking at slow past
  1.5 dB with it.

Row 2 judged without the PFD
  The pump bench drove up, upb, dn and dnb with identical ideal 300 ps pulses and drew its mismatch
  samples at tt alone, while the PFD's up and dn pulses differ and the slow corner has the largest
  systematic error. The bench now takes the four lines from the reference buffer and PFD with aligned
  inputs, and a project row draws ten samples at slow. The nominal static phase error reads 8.3, 17.3
  and 6.5 ps at tt, slow and fast, and the worst sample 76.5 ps at tt and 66.0 ps at slow (pump bench),
  so the PFD's pulses do not push a sample past 100 ps and the PFD and pump were not changed. With the
  pump's own gates as load the PFD's up pulse is 376, 496 and 291 ps at tt, slow and fast (by hand, in
  the pump bench's deck), against 361, 479 and 282 ps in the PFD bench, whose stand-in load is the
  pump's earlier steering switches.

Net charge misread at a 100 ps step
  With the PFD in the pump bench, the locked cycle's net charge at vctrl = 0.35 V and tt read 7.9 fC at
  a 100 ps maximum step against 2.3 fC at 5 ps, and 0.1 fC once a source that does not touch the
  circuit was added, because the PFD's edges are no source's breakpoints. A source with a breakpoint every
  20 ps from 11 to 12.8 ns brings the 100 ps run within 0.1 fC of the 5 ps run at tt, slow and fast.
  The ideal pulses of the earlier bench were breakpoints, yet its net charge at tt and 0.6 V still read
  -1.34 fC at 100 ps against 0.02 fC at 5 ps.

Operating point lost in a slow sample
  With the PFD's devices in the deck, the later devices' mismatch values are drawn again, and the first
  sample at slow found no operating point at vctrl = 0.35 and 0.475 V (gmin and source stepping failed
  on the bias core's npn13G2, xbias.xq1). 10 GOhm shunts on every node (rshunt) find it. They move the
  nominal figures by under 0.1% (static phase error 8.51 to 8.29 ps and V_mid by 0.13 mV at tt).

Model, characterisation and noise budget
----------------------------------------

One power law over every trim
  Fitted at trim 0, the oscillator law missed by up to 11.8% and gamma came out at 0.675. The model
  bench now sweeps band 15 at V_mid over every trim, picks the trim as the search would, and fits the
  grid at that trim, which leaves 1.7 to 3.0% of error.

Static pump current read low
  With dn held on, the up current filled the dummy node and the dn current read 140 uA. Icp is taken
  from the charge of a lone 3 ns pulse.

Comparator lag fitted too short
  A single-pole fit over a wide band gave 5 ns for a true 17.7 ns lag. The fit now stops where the
  lag reaches 45 degrees.

Comparator gain read high by a free pole fit
  Fitted with a free gain up to 45 degrees of lag, the comparator's G came out 1.1% above its gain at
  100 kHz at slow (0.624 against 0.618 mS), because its higher poles bend the response. The DC slope of
  the compensator law agrees with the 100 kHz gain within 0.1%, and a pole of 2.48 ns on that gain meets
  the AC response within 0.1% from 1 to 10 MHz. G is now the law's slope at zero difference, checked
  against the AC gain at the sweep's start, and the lag is fitted with that gain held. The model bench's
  peaking at slow rose from 1.485 to 1.565 dB with the lower G (model runner on one slow fit, linear law
  with a 38.2 uA clip at each G), so row 4 misses at slow by 0.064 dB.

Compensator law taken as linear with a clip
  The characterisation took the compensator's clip at 250 mV of branch difference and the model carried
  -G (v_lag + offset) clipped there, while the transistor compensator leaves G from about 40 mV, and
  unequally on its two sides. Its offset also had the wrong sign (0.1 mV). The characterisation now
  sweeps the fast node from -300 to 300 mV about the slow node held at vctrl (DC, 5 mV steps), as after a
  step of vctrl, and the model interpolates that table. At slow the law leaves G by 10% at -50 and
  55 mV and gives 38.2 and -57.3 uA at -250 and 250 mV. On one slow fit the law moved settle_us from 4.095
  to 4.135 us against the linear law with the same G.

False bandwidth miss at slow
  A 7-point V-to-I table read 2.468 MHz at N = 16 because the V-to-I flattens below about 0.45 V at
  slow. A 25-point DC sweep gives 3.13 MHz.

Verilator traps in the model
  A delayed non-blocking assignment blocks like an ordinary delay in Verilator 5.046, so the first
  oscillator ran one time step a cycle slow. Each edge is now forked into a small task. ``$realtime``
  scaled inside an expression lost its fraction and goes through a function.

Tuning-path noise read above its pole
  The budget read the tuning path's white floor at 10 MHz, above the path's pole near the loop
  bandwidth, and applied it flat. It now refers the path's noise with its gain at each of 51 points
  (10 a decade), which raised that source from 21.1 to 29.5 ps on the first cut at slow.

AC plot written as the noise plot
  ``setplot previous`` after the AC run of the cycle deck wrote the AC plot into the noise raw file. The
  deck writes the noise plot before the AC run.

Watchdog alias in the model's start-up
  Running the fine share alone before the bias started put the divided clock near 50 MHz, where the
  watchdog aliases, and both drift cases raised loss_of_lock. The model keeps the whole tail current off
  until the bias starts.

Peaking read high with the coarse filter settling
  Bandwidth runs that started at reset saw the coarse filter's 2 us tail in the tone record and read
  1.9 to 2.1 dB at slow. The model's experiments wait for the filter to settle before their first start.

Pole fit moved by its own reference point
  Dividing the AC response by its first point also removed that point's lag and moved the fitted pole by
  2%. Only the sign is taken out now.

Divider characterisation without an operating point at fast
  With the bias start-up of this stop the divider deck found no operating point at fast with any node
  shunt, and the first cut passed at only one of four shunts there. The div2 master latch holds at
  t = 0, and a supply sweep stopped at its balance point (both outputs at 2.449 V at fast), so round-off
  decided which start-up passed. The deck now sets the latch's state with ``.ic`` while the operating
  point is found, which converges at every shunt and gives the same delay (477 ps at fast).

Step time constant stretched by the ring's dead time
  The ring's frequency starts to move about 5 ns after a Vctrl step and rises in an S shape, so a
  first-order fit from a fixed start read 33 ns. The time constant is the area above the settled
  normalised response, which equals tau for one pole and includes the dead time.

Oscillator check over the CI budget
  Two ring transients of 200 ns at a 4 ps step cost 275 to 297 CPU s a corner, and the peaking fault
  runs the model bench again at every corner, so the whole CI run at 7562bf7 took 189 CPU minutes
  against 180. The check now runs 160 ns (60 ns before the step, 100 ns after it) at a 10 ps step.

Oscillator slope from short runs
  The oscillator law is fitted to runs of four periods that start from the operating point, before the
  ring's swing loop has settled, and its slope at the lock points missed the settled ring by +10 to
  -17% (N = 16 and 30 over the corners). The model bench now runs the ring for 160 ns at the lock point
  of every even N and gives each band a slope factor on the law's exponent, taken about V_mid so that
  the band and trim searches see the unchanged law. At tt the factor runs from 1.09 at band 0 to 0.85 at
  band 13.

Step response as one lag and a dead time
  The first measured form of the ring's step was a dead time and one lag fitted to the rising step. It
  matched the area within 1%, but at N = 16 (band 0, tt) the check's falling step differed from it by
  up to 18.1% of the step in a 2 ns window, because the ring's frequency rises steeply after 4 ns and
  then ends in a slower tail. A dead time, a lag and two lags side by side follow the tail (3.4% at N = 16
  and 1.8% at N = 30 on the same runs).

Oscillator check at fast, the ring's slow fall
  With the dead time and three lags the check passed at tt (3.0%) and slow (7.7%), but at fast the
  ring's frequency kept falling for some 200 ns after the check's 30 mV falling step. At N = 16 that read
  +8.4% of slope and +38% of area against the model, and at N = 30 the step had not settled by the end
  of the run, so no figure was printed. A run by hand at fast (N = 30 lock point, band 14, trim 1, the
  same steps and 460 ns more) fell by 44 MHz in the first 40 ns and by 117 MHz in all, and 10 mV up again
  it settled 2.6% below the frequency it had held at the same Vctrl before the steps. The rising steps
  show none of this, so the ring or its swing loop holds a second, slower state at fast that the model
  does not carry. Not mended.

Linear loop overflowed with the ring's step
  The python-control loop with the dead time as a Pade term and three lags overflowed in the phase
  margin's polynomial roots. The linear loop is now evaluated point by point with the dead time exact.

Whole CI run still over its CPU budget
  The CI run at 6cadf98 took 192.6 CPU minutes. Its largest parts were the loop bench (about 1500 to
  1800 CPU s a corner), the model bench run twice at every corner (once more for the peaking fault), the
  pump bench's mismatch samples (454 CPU s at tt) and the oscillator bench run twice (153 CPU s at tt).
  Two of those runs were made more than once with the same inputs: the loop bench's seed run is the same
  deck at every corner (306 CPU s each), and the loop bench characterised the same cells as the model
  bench at its corner (220 to 274 CPU s). Each is now run by the first bench that needs it and copied by
  the others through build/loop_seed and build/char_store, keyed by a digest of every input. The first
  key of the characterisation took the netlist's text, which differs between the two benches in a
  comment line and the top level, so nothing was shared; it now takes the subcircuits that the decks
  reach. The noise budget's tuning-path grid went from 10 to 5 points a decade and stops at 100 MHz,
  which moved no source by more than 0.03 ps at slow (248 against 310 CPU s of ngspice). The CI run at
  89f7789 took 93.8 CPU minutes and 21.7 minutes on an otherwise idle machine; the same benches' runs
  cost about half of what they did in the run at 6cadf98, which shared the machine with other runs.

Jitter four times the row at slow
  The noise budget estimates about 29 ps at slow against 7 ps. The replica swing loop of the ring
  (flicker of the quarter-size replica PMOS and of the minimum-length load PMOS reaching all six
  outputs through vg) gives 18 to 23 ps, and the V-to-I, bank mirror and bias 17 to 21 ps. The attempts
  on this row are listed under row 5 below.

Logic
-----

Band start wider than half a band step plus one count
  The first three search steps count over 16 cycles, about 6% a count, which is coarser than the 3.5%
  between the top bands, so a wrong second bit leaves the compared pair two bands away. The widest
  start in the logic bench is 5.9% (N = 24), inside the 8.1% that the settling budget allows, and the
  bench checks that bound. A third step over 32 cycles would narrow it at a cost of 0.16 us.

Start lost on leaving the stopped-reference state (review finding V6)
  With the reference stopped before the first start, a start sampled on the edge where the watchdog
  flag cleared in the reference domain was lost. The halted state looked only at the registered
  started flag, which that start sets on the very edge that leaves the halted state, so the sequencer
  went to idle with started and trim_pending set. Idle has no exit of its own, and while trim_pending held a write of N started
  nothing, until a second start. The logic bench's case start_on_resume, run on the sequencer before
  the fix, saw no trim search and no lock (20 failures, every other case passed). The halted state's
  exit now takes the start pulse of that edge as well as the registered flag, and the case passes.

Unreachable N still locked in the model
  A band 15 scaled to top out 2% below the target at 0.85 V still locked, because the model's pump
  works to 0.95 V. The case now scales the band at the pump's limit, and either the band search or
  the 6 us time-out raises cal_failed.

Row 5, integrated jitter at slow: three designs
  Each design was estimated by ``python3 bench/noise.py --corner slow`` (schematic, nominal loop, an
  estimate), and each kept the range, overlap and HBT rows of the oscillator bench at tt, slow and fast.

  1. First-cut ring and V-to-I, the design that stands: 28.5 ps (swing loop 18.4, V-to-I and bias 21.1,
     ring devices 5.3 ps). The model bench at slow, with its fitted loop, reads 29.8 ps on it.
  2. Ring loads from 30u/0.13u to 48u/0.2u, replica from 7.5u/0.13u to 12u/0.2u, the swing amplifier
     three to four times larger and 2 pF on vref: 26.4 ps (swing loop 11.2, V-to-I and bias 23.4 ps,
     the latter up only because the lock point moved from 0.406 to 0.390 V). The longer loads
     compressed the tuning range by about 2%, and the stage capacitors were reduced to hold it.
  3. On top of 2, 2.4 pF on vg, which keeps the swing loop's white noise off the loads, and the V-to-I's
     20 uA mirrors from 4u/2u to 16u/8u: 19.3 ps (swing loop 9.7, V-to-I and bias 16.0, ring devices
     4.6 ps). The model bench at slow read 19.76 ps on it. It was not kept: in the power-up deck the
     swing loop behind the larger capacitors had not settled when the gate opened, so the ring still
     ran from 2.0 to 2.65 GHz between 300 and 318 ns with 1.3 V of differential swing, and every output
     pulse read as a runt against the period measured before the release. The search steps allow the
     ring 40 ns after each band change, which such a loop does not meet.

  A V-to-I PMOS mirror of 4 or 6 um length left the frozen-cycle noise deck without an operating point
  at slow and was dropped. What stands between these figures and 7 ps is the bias block's own output
  noise (about 10 ps referred through the V-to-I), the V-to-I's PMOS mirror and bank diode, and the
  replica PMOS. Lowering them needs a quieter bias for the V-to-I and a swing loop that is quiet and
  still settles within a search step, with fewer fixed bank units to hold the range. The row stays
  unmet.

Row 5 on the quiet tuning path: attempts of this design
  Row 5's attempts are counted afresh from the quiet tuning path. Neither attempt below was kept, so the
  tree still holds the first cut's V-to-I, band bank and ring (35.24 ps in the CI run at 6cadf98).

  1. The quiet tuning path of the previous stop on the first-cut ring, with the bank's replica legs at a
     quarter of the stage legs and the fine gain resistor at 11.5 kOhm (branch tuning2, not on main): 14.57 ps
     at slow from the model bench (ring core 9.40, swing loop 8.94, fine path 4.33, coarse path 4.81, pump
     and compensator 1.34, reference and divider 0.04 ps). Bandwidth 3.30 to 3.58 MHz, peaking 0.956 dB and
     settle_us 4.105 at slow held, and 4.84 to 5.09 MHz, 0.994 dB and 2.975 us at fast. Not kept, for four
     reasons. The operating point failed at 125 C at tt with every node shunt (and at points at slow and
     fast), so the oscillator bench's rows went unmeasured at every corner and the model bench failed at
     tt; with the ring's self-heating off every point converged. The drift at fixed codes over -40 to
     125 C was 9.6 and 10.2% at slow (band 0 and 15) and 20.0% at band 0 at fast, against 3.2 and 4.1% for
     the first cut at fast, and the model lost lock heating N = 30 from -40 to 125 C at slow. The tuning
     pole at band 15 at slow was 26.3 MHz against 28 (tune bench). The V-to-I's local slope fell to 0.69 of
     its middle value at 0.35 V at slow. The first cut's replica, with 5 um fingers against the units'
     10 um, carries 0.197 to 0.215 of a stage tail, not a quarter, and an exact quarter raised the drift,
     so the drift is the ring's with an accurate replica, as in the next attempt.
  2. The same tuning path with the half-stage swing loop of the previous stop and a swing set point of
     0.41 of a Vbe below vcc (branch swing2, not on main): 9.11 ps at slow from the noise budget on the plan's
     nominal loop, not the model's fit (ring core 4.58, swing loop 5.52, fine path 3.88, coarse path 3.89,
     pump and compensator 1.17, reference and divider 0.04 ps). The swing loop's share is led by the
     replica's load PMOS (4.34 ps). Runs of the ring alone with ideal tails and an ideal 320 mV set point
     showed the ring itself slowing by 6.1% from -40 to 27 C at fast, because its nodes never settle at
     band 15 (185 to 190 mV on a node against the replica's 313 mV) while transit time, follower delay and
     kT/q grow with temperature. A set point that falls with temperature cancels that at band 15 (4.7%
     at tt and 5.2% at slow over -40 to 125 C), and band steps settled in 23.2, 12.4 and 10.1 ns at slow,
     tt and fast against 40 ns. Not kept: band 0, whose nodes do settle, now rises 13.5 to 18.6% with
     temperature and runs near 1.0 GHz at 0.35 V at tt, below the oscillator bench's window, and the
     operating point failed at 27 and 125 C at fast, so the fast oscillator rows were not measured. The
     ring drew 1.37 mA more than the first cut at tt.
  3. The same design with the set point at a quarter of a Vbe plus a fixed 20 uA share (branch swing2,
     not on main): 9.04 ps at slow from the noise budget on the plan's nominal loop (ring core 4.22, swing
     loop 5.41, fine path 4.02, coarse path 4.14, pump and compensator 1.16, reference and divider
     0.04 ps), with the tune deck's run lengthened from 4 to 6 ns by hand, because at slow trim 8 sits
     near the 2.3 GHz that the 4 ns run needs. Set points of 0.20, 0.25 and 0.30 of a Vbe gave band 15
     drifts of 11.9, 10.3 and 8.4% and band 0 drifts of 6.5, 10.1 and 13.9% at tt over -40 to 125 C. A fit
     of those runs against the set point's fall gives band 15 back about 0.54 of it and band 0 about 1.06,
     so band 15 needs a fall of 0.22 or more and band 0 one of 0.11 or less for 6%, and no single
     coefficient serves both; a quarter leaves about 10% at each end at tt and slow. Not kept: that drift,
     points without an operating point at 125 C (on the bias core's xq1), and the ring stopping before
     the gate opens in the power-up bench at slow (as with 0.41), where the set point is still near 164
     to 238 mV at 300 ns. A set point whose slope grows with the band (taken from the replica tail) or a
     band 15 that slows less would be the next step.
  4. The tuning path of attempt 1 on the first-cut ring again, with the bank's replica legs in 0.55 um
     fingers so that they carry 0.197 to 0.213 of a stage tail from -40 to 125 C like the first cut's, a
     bank diode of 20 units with the trimmed mirror's output legs 1.6 times wider, and half the fine
     path's input degeneration (branch tuning3, not on main): 23.88 ps at slow from the model bench (ring
     core 5.50, swing loop 22.32, fine path 4.31, coarse path 4.60, pump and compensator 1.35, reference
     and divider 0.04 ps), because the first cut's replica ratio brings back the first cut's swing-loop
     noise. The tune bench read the pole at band 15 at 28.29, 37.75 and 46.65 MHz at slow, tt and fast,
     the coarse current 0.204, 0.089 and 0.064% short at the search, and the slope at 0.35 V at slow
     0.831 of its middle value (0.686 before the input degeneration was halved). At slow the drift at
     fixed codes fell to 7.19% at band 0 and 0.59% at band 15 against the first cut's 6.93 and 0.82%,
     with f_low 1.455 and f_high 3.549 GHz. Not kept: every operating point of the vco bench at fast and
     three at tt failed, although the solution exists and is the same with the switches forced off or
     the pairs' self-heating off (the first Newton pass fails at every point and gmin stepping rescues
     only some, and whether a point converges flips with changes that leave the DC solution alone); the
     power-up bench counted 19 and 14 pulses with the gate open at tt and slow against 20, because the
     3.2 pF coarse filter charges while the bias starts and its 2 um bypass switch barely conducts with
     i_b near 1 V (an 8 um switch gave 22 at tt but 13 at slow); and the model's case with a start on
     the first cycle after reset at slow found the coarse current 3.32% short at the first trim search,
     which picked trim 13 instead of 12.
  5. The tuning path and half-stage swing loop of attempt 3 with a set point that falls with
     temperature in proportion to the band (branch swing3, not on main): each band replica leg takes 0.65 of
     its width from 0.5 um fingers, whose current against a 1 um unit rises by about 20% from -40 to
     125 C, so the replica carries 0.463, 0.486 and 0.511 of a stage at band 15 over -40, 27 and 125 C
     at tt while band 0 stays at 0.51, and the set point keeps 0.13 of a Vbe plus 21 uA into 10.3 kOhm
     (321.8 mV at 27 C) behind a 66 kHz filter. The drift at fixed codes from -40 to 125 C came to
     1.23% at band 0 and 3.21% at band 15 at 0.85 V at tt, and 2.29 and 3.23% at slow (bench/ring_drift.py),
     against about 10% at each end for attempt 3. The vco bench read 1.121 and 3.566 GHz with 21.5%
     overlap at tt and 1.360 and 3.462 GHz with 16.6% at slow, and band steps settled in 12.2 and
     18.7 ns at tt and slow. The noise budget at slow read 10.10 ps (ring core 4.10, swing loop 7.29,
     fine path 3.91, coarse path 3.93, pump and compensator 1.16, reference and divider 0.04 ps) with the
     tune deck's run lengthened from 4 to 6 ns by hand; the smaller set-point filter, needed for the
     power-up, raised the swing loop's share from 5.41 ps. Not kept: at fast 10 of the vco bench's 47
     runs and every swing bench run found no operating point, although nodesets from the tt solution on
     the ring's nodes alone, or self-heating off on the three set-point HBTs, reach a solution (a
     starting-point failure of the HBT thermal network, not a missing solution; nodesets on every HBT's
     thermal node from a converged tt run, written by a small generator, later reached all 47 vco runs at
     fast with 3.39 and 3.47% of drift at the two ends, and a solution with self-heating on that agrees
     to 1 uV from three different starts); the power-up bench at
     slow checked only 11 pulses with the gate open against 20, because the bank gate sits at 0.436 V
     while the coarse filter's bypass is on (0.57 V once settled) and the set point reached 241 of its
     307 mV by 295 ns; and slow picks trim 15, the top code, with a count of 31.

Loop bench
----------

Settling run too long for CI
  With the logic running from reset, its 0.8 us trim search came before the loop closed, so the settling
  run lasted 2.06 us and cost 1134 CPU s at tt, and the whole loop bench about 42 CPU minutes a corner.
  The deck now holds the logic's outputs at the preset state with the trim and band that the logic's own
  rule picks from the characterised oscillator, and stops 1 us after the step (310 to 336 CPU s). The
  ten-cycle run makes one alignment run instead of two. The loop bench at slow now costs 1362 CPU s.

Frequency step run over the loop bench's budget
  A -5% step of the reference frequency from the settling run's start drives the comparator's input to
  -147 mV at slow and settles in 1.9 us, so its run lasts 2.77 us and took 621 CPU s of ngspice at slow
  (613 at tt, 521 at fast), against the 1 to 4 CPU minutes that the loop bench has left under its 17. The run stays out of the
  bench (``FREQUENCY_STEP_RUN``) and is made by hand.

Forced band against the logic's own trim
  When the logic ran its own trim search, the model's prediction of the trim differed from the logic's
  count by one code at slow and fast, and with the band forced for the predicted trim the loop did not
  settle in 1 us (1130 ps at slow). The settling run now sets trim and band together.

Operating point of the ten-cycle deck with the gate open at t = 0
  The whole transistor deck ended in NaN at the operating point with the gate open. The deck opens the
  gate at 8 ns.

Step failure after the gate opens, in the whole deck
  With self-heating on and a 10 ps step the ten-cycle deck stopped 7.6 ns into the run on the bias
  block's start-up npn, and with self-heating off it still stopped at 19.2 ns. A 5 ps trapezoidal step
  runs through (gear ran the ring 1.1% slow). The deck runs with self-heating off, each HBT's dtemp set
  from a 15 ns run with it on, and a 5 ps step.

Behavioural oscillator at the operating point
  ``pwr()`` at zero failed in the operating point and the phase node floated at DC. The frequency law is
  clamped and only the phase node gets an initial condition.

No operating point for the ten-cycle deck at tt and fast
  The ten-cycle run's 15 ns thermal run found no operating point at tt or fast with node shunts of 1e8
  to 1e11 Ohm, self-heating on or off. Newton, dynamic and true gmin stepping, source stepping, more
  iterations (itl1 up to 3000), larger gmin, looser tolerances, ngspice's transient operating point
  (optran, with and without its supply ramp) and node sets from a converged deck all failed. Holding
  nodes with ``.ic`` narrowed it down: the deck converges once the ring, divider, retime and outbuf nodes
  are held, and also with any one of those blocks left free, but not with the retime and outbuf both
  free. The retime flop alone with its inputs from sources fails too, and converges once its
  make-before-break cells (four-inverter delay gates and OR gates) are replaced by wires, so the chains
  of kit logic inside the ECL flop, together with the other regenerative stages at a balanced ring, make
  the operating point marginal; the ring's longer loads only tipped it over. The design was not changed
  for the simulator. Fix: a seed run ramps the supplies from zero (an operating point with every node at
  0 V) through the bias start at the typical corner, and every later run holds the ring, divider, retime
  and outbuf nodes at the seed run's last values while it finds its operating point, then releases them
  at its start. The bias, V-to-I, band bank, pump, filter and TCC are solved at each corner's own
  operating point.

Supply ramp stops at the bias start
  A seed run at the bench's own corner stopped with "timestep too small" as the bias started: at fast
  with a 10 ps step on an npn13G2v of the outbuf, with self-heating on or off and with gear, and at slow
  the ring started only about 130 ns into the ramp because the bias's start-up current slews about
  3 pF of mirror gates. A 5 ps step ran through at fast but cost 1026 CPU s with the runs that stopped.
  With the slow and fast corners' own codes a ramp at the typical corner stopped too (at 79 and 93 ns),
  and so did one that kicked the ring every 10 ns to start it sooner. The seed run now ramps at the
  typical corner with its codes (trim 7, band 13) for every corner, and the ring runs from about 95 ns.
  A seed taken before the ring ran left the ring's swing loop with its loads off, and the ring then took
  about 20 ns to come down to full frequency. At slow and fast, from the typical seed the ring
  there starts slowly (670 ps periods at slow, settling near 338 ps after about 8 ns), so the slow
  alignment run's second divided edge falls beyond its 20 ns. Taking the first divided edge after the
  gate opens instead, with a 110 ns seed, made the alignment runs measure the ring before it had settled
  (2.851 GHz at slow, 3.0326 GHz at tt); the main runs then drifted by 1 to 4% and failed at tt and slow,
  so that change was taken back. Mended by the corner and steady runs (see "Ten-cycle runs settled at
  the corner").

Ten-cycle runs at a 10 ps step
  From the held start a 10 ps step stops ngspice 29 ns into the main run on the bias block's start-up
  npn, so the isothermal runs kept their 5 ps step. They now take 10 ps with a fallback (see "Step
  failures of the kit's HBT model in the isothermal runs").

Settling run at slow not settled after 1 us
  Started from preset codes, the slow settling run read 220.6 ps from its final value at the end of its
  1 us. The preset codes came from the trim search rule applied to the fitted oscillator (trim 12, band
  12), while the logic's own search in the model picks trim 11 at slow, where band 14 locks 10 mV from
  V_mid instead of 30 mV. The 30 mV step of Cz then decays through the compensator's slow branch
  (0.5 us), and the phase error with it. The same mismatch made the model's step run start from another
  trim, so the model error read 528.8%. Fix: the preset codes are the trim that the logic's search picks
  in the model (with the start phase of the model's step run) and the band nearest N at V_mid at that
  trim, and the settling run lasts as long as the model's own settling of the same step (1 to 3 us after
  it). At slow it then settled in 710 ns with a model error of 18.6% (settling run by hand at
  slow, 1 us after the step, before the length rule).

Ten-cycle run at fast drifts after the seeded start
  In the CI run at commit 08eb79f the fast ten-cycle run counted 30 ring cycles in every divided cycle,
  but its divided periods grew to 10.06 to 10.15 ns after the alignment run had put the ring at
  2.9990 GHz, and the error grew from -275 to +773 ps while vctrl rose 17 mV. The ring and its swing
  loop are held at values from the typical corner's seed run, and each HBT's dtemp is the typical
  corner's heating, so the ring is still settling at fast when the alignment run measures it. Mended by
  the corner and steady runs (see "Ten-cycle runs settled at the corner").

Model against the settling run at tt and fast
  The settling run's step comes six cycles after pump_en rises, while the transistor loop is still
  pulling in a lock point 16 to 30 mV from V_mid, and the model's first cycles after the release differ
  from the transistors' (tt: -2304 against -1863 ps at the stepped edge). The largest difference is at
  the stepped edge itself: 44.1% at tt and 56.1% at fast, 18.6% at slow, where the lock point is 10 mV
  from V_mid. Two causes were found. The model moved its reference 11 cycles before the release, and its
  oscillator then ran nine more cycles at V_mid off frequency, so its error drifted some 75 ps a cycle and
  reached the first edge after the release at -1831 ps at tt against the transistors' -1065 ps. The
  reference is now moved two cycles before the release, and the runner fails when the model misses the
  transistors' release error by more than 50 ps (tt 8.4%, slow 9.0%, fast 41.9% with the early step).
  At fast the pull-in then drives the compensator's input (fast minus slow) to -58 mV, and -77 mV with
  the step, where the transistor compensator gives 43 uA and the model's linear law with its 73 uA clip
  gives 62 uA; the transistor compensator is linear only to about 40 mV (DC runs at fast: 31, 39 and
  42 uA at -40, -60 and -80 mV against 32, 48 and 64 uA). The characterisation takes clip_a at 250 mV,
  so it does not see that compression. The step now comes on reference edge 46, 36 cycles after
  pump_en rises, when that input is within 9 mV at every corner: 7.5% at tt, 8.1% at slow and 6.9% at
  fast (settling runs by hand with the CI run's fitted parameters, 245 to 285 CPU s each). A tanh
  compensator law from G and the clip reached 23.0% at fast with the early step, and a 100 ps step in
  the settling run cleans the figures further (3.1% at tt) for about 90 CPU s more than the bench has.
  The compensator's large-signal law is now measured and carried by the model (see "Compensator law
  taken as linear with a clip").

Ten-cycle runs settled at the corner
  Started from the typical seed at fast, the ring ran at 3.06 GHz 4 ns in and fell to 2.968 GHz by
  28 ns with vctrl fixed, and it was still falling (alignment runs by hand at 5 ps). The nodes held at
  the seed's values include the ring's swing loop, which at slow then started the ring at half speed.
  With the swing loop left to the corner's operating point the ring started at full speed at slow and
  settled within about 16 ns, but at fast it still fell by 3% with a time constant near 9 ns while the
  band bank's mirror gates moved by 2 mV: the operating point is found with the ring held still, and
  once the ring runs, its tails pull the tuning path's gates (the 9 MHz pole of the V-to-I into the
  bank diode) to another mean. A run started from every node of such a run's end kept its frequency
  within 0.01% from its start. Fix: the corner run (28 ns from the seed at the corner's codes) is
  followed by a steady run (40 ns from every node of the corner run's end, vctrl moved onto the
  target), and the main run goes on from every node of the steady run's end with the gate open, so it
  starts in lock. The filter, TCC and pump are left to each run's operating point. The alignment run and
  the 300 uA start kick are gone.

Steady run skipped at fast
  With the bias start-up of V5, Icp at 1.1 times and the lower-offset compensator, the fast ten-cycle
  run counted 30 ring cycles in every divided cycle but its periods were 10.040 to 10.095 ns and the
  error went from -231.9 to +424.8 ps while vctrl rose 9.5 mV, so the correction check failed. The
  bias nodes held still to 0.03 mV over the corner and main runs (kick 26.7 mV, I_ref as in the bias
  bench at -40 C), so the start-up was not the cause. The ring reached 3.127 GHz 6 ns into the corner
  run and was still falling at its end with a time constant near 7 ns and a slower tail, toward about
  2.975 GHz, while the tuning path's gates moved. Its last 10 ns averaged 3.0012 GHz, inside the 0.15%
  tolerance, so the steady run was skipped and the main run started 0.6% slow. Main's tree passed at
  fast only because its corner run read 2.9906 GHz, just outside the tolerance, and the main run then
  moved vctrl again and scaled its edges. Fix: a steady run always follows the corner run, placed from
  the frequency that the previous run's last three windows settle toward, and is repeated (up to four
  runs) until one ends within 0.15% of 3 GHz with its last 10 ns within 0.02% of the 10 ns before; the
  main run moves nothing and the bench fails if no steady run ends steady and on target. At slow four
  runs are needed, because the fitted gain there (0.43 /V) is about a third above the ring's slope at
  the lock point (0.31 to 0.32 /V), which the oscillator check also reports.

Start-up time not found at slow
  At slow and 125 C the bias block's new start-up approaches its final current from below without
  overshoot, so the bias bench's measure of the upper 2% crossing found nothing. The start-up time is
  now the last sample outside 2% of the final value either way, and a start that never comes up reads
  1 s.

Step failures of the kit's HBT model in the isothermal runs
  The runs after the seed stop with "timestep too small" at one time point after 13 step cuts, each
  time on a different HBT (the bias block's saturated start-up npn most often, also its core npn and a
  divider follower), and a small change anywhere moves the stop: the corner run at tt stopped at 20.8 ns
  at a 10 ps step, at 12.4 ns once the start kick source was removed, and ran through at 8 ps. itl4 = 40,
  abstol = 1e-11, gmin = 1e-11, reltol = 2e-4, the sparse solver, node shunts of 1e8 and 1e10 Ohm and
  2 fF on the start-up nodes did not help. The seed run stopped at 63 ns with a 20 ps step, and at 79 ns
  with a 10 ps step when the filter nodes started at the fast corner's lock point instead of 0 V. Fix:
  the seed run starts every node at 0 V, so it is the same run at every corner (8 ps where it stops at
  10 ps), and each later run that stops ngspice is made again at the next step (8 ps, then 6 ps), the
  runs after it with it.

Whole transistor loop stops before lock
  make loop-full at tt, at the ten-cycle runs' 10 ps step, stopped ngspice at 2.291 us of its 3 us on
  the bias block's start-up npn (about 5450 CPU s). The logic had run its trim and band searches and
  released the preset at 991 ns, and the phase error had come from -3.72 ns to 24 ps, but the lock flag
  was still due (four good 32-cycle windows after pump_en and 64 cycles of phase_ok), so the gate never
  opened. Not mended: the target has no fallback to a smaller step yet.

Whole transistor loop stops at the same time at two steps
  After the bias start-up of V5, make loop-full at tt stopped ngspice at 3161.4 ns on the retime flop's
  npn (xqmc) at a 10 ps step, and its fallback run at 8 ps stopped at the same time on the same device,
  0.23 ns after a reference edge, with the phase error at 28 ps and the lock flag not yet risen (173 CPU
  minutes). A stop that does not move with the step points at an event of the deck rather than the step
  control. Not mended, and the cause was not found: the next step (6 ps) would take about 4 more CPU
  hours and was not run.

Gate release in short decks does not stop ngspice
  The reference edge of the stop at 3161.4 ns is the one on which the logic raises lock and out_en and
  drops clear. The three pins leave d_cosim 150 ps after the buffered reference and ramp for 50 ps in their
  dac bridges. With the reference at the PFD at T, they start to move at T + 0.22 ns and cross mid-level at
  T + 0.24 ns, the core's kit buffers pass them on at T + 0.30 ns, and the retime flop's switch gates start
  to move at about T + 0.4 ns. Taking the 0.23 ns from the reference at the PFD (v(xpll.ref), the one the
  run saves), the stop falls on the dac bridges' ramps, before any node of the retime flop has moved.
  Short decks at tt were built to reproduce it, and none stopped ngspice at a release at 8 ps, nor the
  whole deck at 10 ps. They were not kept.

  ================================================================  ===========  =========================  =======
  Deck                                                              Step         Result                     CPU s
  ================================================================  ===========  =========================  =======
  retime and outbuf alone, ring from two sine sources, pins from    10 ps        31 of 36 ring phases       3 each
  dac bridges, released at 2 ns, 20 ns long                                      stopped, 1 to 14 ns after
                                                                                 the release
  the same                                                          8 and 6 ps   all 36 phases ran through  3 each
  the same, gate held closed                                        10 ps        all 36 phases ran through  3 each
  whole deck from loop-full's start, pins from a flop on ref_logic  10 ps        ran through                92
  (150 ps, 50 ps ramps), one release at 21.4 ns, 30 ns long
  the same, ten releases and nine closings in the logic's order     8 ps         ran through                779
  over 300 ns
  the same, one release with the divided edge from 30 ps ahead of   8 and 10 ps  all nine ran through       96 to
  to 65 ps behind the reference (28 ps behind at 3.15 us), with                                             119
  the flop and with a d_cosim model in its place
  the same, out_en and clear switched together at a closing         10 ps        stopped at 31.608 ns on    115
                                                                                 node xpll.i_vi, ran
                                                                                 through at 8 ps
  ================================================================  ===========  =========================  =======

  The whole deck runs isothermal with each HBT's dtemp from loop-full's operating point, at trim 7, band
  13 and vctrl 0.601 V. The stops in the retime deck fell on the clock buffer (xqb1), its node ck_p and
  the outbuf's xq3, so with the gate open a 10 ps step is too coarse for these two blocks, as it was in
  the power-up bench. That does not explain a stop at both 10 and 8 ps. Cause not found, not mended.

  The same runs show an overshoot at every change of the gate, though the switch pairs are make-before-
  break. At a release d_n reaches 2.672 V and force 2.647 V (vcc 2.5 V) for about 100 ps, and at a closing
  d_p reaches 2.652 V. d_n rises by 190 mV while en_on rises and xmeoff still carries the enable tail, so
  the switches are not both off; charge through xmeon's gate-drain capacitance is the likely path, which
  was not proved. The 10 ps stop at a closing fell on such an overshoot. It is recorded and not mended,
  because no stop at 8 ps was traced to it.

  make loop-full CORNER=tt STEP=10e-12 on the tree of 722f202 (analog blocks as in the run above) ran through its
  4 us at 10 ps without a stop (7249 CPU s, 17 more for its start). The logic took trim 7 and raised
  pump_en at 1861.4 ns as before, and the phase error read +4.10 ns at 1.9 us, -766 ps at 2.2 us,
  +277 ps at 2.5 us, +84 ps at 3.0 us, +61 ps at 3.15 us and +13.2 ps at 3.9 us. The lock flag
  never rose, so there was no release at 3161.4 ns, the gate never opened and no output cycle was
  checked. Both supplies drew 37.29 mW over the last 200 ns. Why the flag stayed low (windows or
  phase_ok) was not found. The divided edges counted over 32-cycle windows of the reference from
  1.871 us read 32, 31, 32, 32, 32 and 32, all inside the detector's 31 to 33, and the error stays
  under 100 ps from 2.9 us, so four good windows and 64 cycles of phase_ok should have raised the flag
  near 3.5 us. phase_ok and the logic's state were not saved, so which of the two held it low is not
  known. The earlier stop at 3161.4 ns falls one reference cycle after the window boundary at
  3.151 us, and may not have been at the lock edge either.

  The same target made again at 10 ps on the tree of e7cd7dd with phase_ok_logic, the PFD's check
  nodes and a VCD of the logic's pins saved ran through 4 us (7572 CPU s; pump_en at 1861.4 ns, the
  error +13.5 ps at the end, 37.29 mW). ``bench/logic_replay.py`` drove that VCD through the RTL: the
  lock detector counted 32 in every window and had its four good windows at 3471.2 ns, but phase_ok
  was low from the loop's closing to the end, so the 64 cycles were never held. In the raw file
  div_late and div_ok never left 0. The divided clock at the PFD is a pulse of 0.452 ns every 10 ns
  (the first 2/3 cell's modulus output through the level shift), and the check chain of three rc
  stages of about 0.5 ns swallows it, so the div_ok flop is never clocked. The pfd bench had driven a
  5 ns pulse and never saw it. This is the cause of W9's low flag.

  Fix tried and not kept yet: each check chain starts from a sg13g2_dfrbp_1 clocked by its edge (D
  high) and reset by an sg13g2_inv_1 of the chain's own output, the first buffer of each chain is
  dropped and the first rppd is 0.5 by 9.5 um (5.1 kOhm) in place of 21 um, so the check lands where
  it did. With the pfd bench driving a 0.45 ns divided pulse, the old PFD read phase_ok_small_lead and
  small_lag 0 and no threshold, and the fixed PFD met every pfd row at tt, slow and fast (reset pulses
  unchanged, thresholds lead / lag 725 / 725, 925 / 925 and 575 / 575 ps; 10.5 um read 975 ps at
  slow and 8.5 um 525 ps at fast). A check added to the ten-cycle run (phase_ok at each reference
  edge from the third) read 0 of 8 with the old PFD at tt, so that run's locked fell to 0. With the
  fixed PFD, however, the loop bench's ten-cycle deck at tt found no operating point from any start
  or shunt, while the settling run (12.7 ps, 1090 ns) and a whole run started from the same tree
  went on. There was no time left in the stop to find why, so the PFD, the pfd bench and the check
  were reverted, and W9 stays open with its cause known (signoff/pending, loop_full_run and
  pfd_divided_pulse).
  A whole run at tt at 10 ps with that PFD and the extracted ring and band bank (make loop-full on its
  tree) raised lock and out_en at 3251.4 ns, 1390 ns after pump_en, and then stopped ngspice at 3255.7
  ns on the retime flop's enable_tail with a step of 1.25e-23 s, the stop at the gate's opening that W9
  first reported; the run at 8 ps had not finished when the stop ended.


Seed run shared between corners and benches
  The seed run ramped the supplies at the typical corner and codes for every corner, was stored in
  build/loop_seed for the other corners and benches, and held the ring, divider, retime and outbuf at its
  values; each HBT's dtemp at every corner was the typical corner's. That breaks the rule that no bench
  reads what another bench, corner or run wrote, and in a CI run the seed fell back from 10 to 8 ps at
  80.7 ns on the bias block's npn (771 CPU s), which took every later run to 8 ps. Start attempts at the
  bench's own corner, each with self-heating off and dtemp = 0:

  1. The whole deck with no node held: the operating point converged at tt and slow (about 15 CPU s; at
     the tt lock point of the bench run only with a 1e10 Ohm shunt) but not at fast, with any node shunt
     (1e9 to 1e11 Ohm), nor at 27 C with the fast models.
  2. Every internal node of the ring, divider, retime and outbuf held at 0 V: the operating point
     converged at fast, and the release stopped ngspice at the first time point on a ring npn.
  3. Those blocks solved one at a time, each free with the others held at the stage before (1 Ohm holds):
     the divider's input followers, held at 0 V, loaded the ring's outputs to 1.3 V, and with only the
     ring's output pair held the divider stage found no operating point. Note that ngspice's ``op`` does
     not hold ``.ic`` nodes, so the filter and TCC nodes float there and the operating point fails where
     the transient's own converges.
  4. The ring's output pair and the div2 master latch held one ECL swing apart by ``.ic`` (osc_p and m_p
     at vcc, osc_n and m_n 330 mV lower, the rule of the divider characterisation): the operating point
     converged at fast (27 CPU s) and the release starts the ring, but at tt it found none.

  Fix: the deck is tried as it is and then held apart, each at a 1e9 Ohm shunt first, and the corner run
  holds every node at the operating point found, with the ring's output pair 330 mV apart.

  With this start the first loop bench run at tt stopped ngspice 12.165 ns into the corner run at 10 ps,
  and the steady and main runs then took 8 ps with it (ten-cycle runs 1206 CPU s on a loaded machine).
  The corner run's frequency is only where the steady runs begin, so a stop there now moves the corner
  run alone to the next step.

Model and loop benches that make their own runs
-----------------------------------------------

Planted fault no longer applied
  The clean-clone CI run at 7a472d6 failed the faults check on tcc_rg_width: the patch still named xrg at
  20.5 um, and the TCC's main degeneration resistor had become 19 um long when G was raised 7%. Fix: the
  patch is made again on the present line (1 um wide in place of 2 um, the same slip), and its text no
  longer gives the old G.

Model compared at another trim than the transistors
  In the same CI run model_agreement read 225.4% at slow: the model's error at the stepped edge was
  -2470 ps against the transistors' -437 ps, and 2871 ps against 617 ps at its worst cycle, while both
  matched the 1070 ps at the release. The preset codes come from the logic's trim search in the model on
  the plain law (trim 12 at slow), but the model's own step run searched again with the ring's measured
  lags and ended on trim 11, about 2% lower in frequency at V_mid, so its pull-in from the preset was
  another response. Fix: the model's harness takes a ``trim_force`` command that sets the oscillator's
  trim once the loop has first locked, the step runs (settling and frequency step) force the settling
  run's trim, the comparison refuses a model run at another trim, and the model's stepped edge is read by
  its time rather than by a jump of the error. On the same transistor run the model then read 6.7% at
  slow (loop bench at c1facd7: 6.4, 6.7 and 8.2% at tt, slow and fast).

Ten-cycle correction read after the loop turned back
  In the same CI run the ten-cycle run at fast read locked = 0: the error went from -315.9 to +227.7 ps
  and vctrl stood 0.12 mV above its value at pump_en at the tenth edge. vctrl had fallen by some 10 mV
  over cycles 2 to 6, the error passed zero at the seventh cycle, and the loop then turned vctrl back up,
  as it should, while the ring went on slowing (the slower second state of the ring at fast that the
  oscillator check finds, signoff/pending oscillator_check). The check read vctrl at the tenth edge
  whatever the error did before it. Fix: the correction's sign is read at the edge where the error first
  changes sign, or at the tenth edge where it never does (on the same run: -6.7 mV at the seventh edge);
  the other conditions stand. With the start from the ring's own step the next run at fast went from
  -318.9 to +28.6 ps, passed zero at the ninth cycle and read -3.83 mV.

Loop and model benches over the CPU budget
  The same CI run took 242 CPU minutes against 180. Run alone on an otherwise idle machine the loop bench
  takes 820 to 1010 CPU s a corner and the model bench about 420 at tt, but with every core busy the same
  runs cost two to two and a half times as much (fast: fits 417 against 165 CPU s, ten-cycle runs 1273
  against 728). Fix, in three parts: the loop bench's fits leave out the two drift runs, which its runs at
  the corner's temperature never use; its ten-cycle start takes vctrl from its own ring step, 25 to 27 mV
  above the model's law, with the ring's gain for each correction, so two steady runs reach the target at
  every corner instead of two to four; and `make test` runs two sign-off runs at a time, as the 2-core
  machine that CI must pass on would. The clean-clone CI run at f518a3f then took 139.9 CPU minutes and
  64.1 minutes, with the planted TCC fault's three model benches in it.

Static phase error at slow read on the compensator's tail
  The slow settling run read 59.0 ps at its end, 1.47 us after the step, against 14 to 17 ps in the
  pump bench, and the error was still falling. The preset leaves the filter and TCC nodes at V_mid
  (0.596 V) and the loop locks N = 30 at 0.632 V, so the compensator's slow node has 36 mV to follow
  through tau_s (0.6 us at slow). The pump offsets the compensator's current, g times fast minus slow,
  with about 28 ps of phase error for each millivolt, and at the run's end the slow node was still
  1.67 mV behind. The causes were separated with the settling deck run by hand at slow on this
  branch, with the loop bench's own fits and 0 V sources in the pump's and the TCC's outputs:

  .. list-table::
     :header-rows: 1
     :widths: 44 14 14 14

     * - settling deck at slow
       - error at the bench's read (ps)
       - error at 3.6 us (ps)
       - CPU s
     * - as the bench runs it, on to 3.6 us
       - 57.8
       - 0.2
       - 504
     * - TCC's fast and slow nodes preset to the lock point (0.632 V)
       - 0.8
       -
       - 278

  In the longer run the error's 20-cycle mean stayed within 11 ps of g times the compensator's input from
  1.4 us on, and both fell to zero. At its end the input was -0.005 mV, the TCC gave 0.017 uA (the
  comparator's offset, about 0.7 ps), and the PFD's pulses were 491.7 ps up and 494.3 ps dn. So the PFD's
  pulse difference, the pump's mismatch at the slow lock point and the comparator's offset together leave
  under 1 ps in the loop, and the pump bench's 14 to 17 ps, taken with identical ideal pulses, does not
  carry over to it. A compensator with a faster tail was not kept. The model on the loop bench's slow fits
  (the ring's step at N = 30 for every band, 55 CPU s a run) reads a peaking of 1.714 dB over every N with
  tau_s at 0.8 times, against 1.454 dB as built and row 4's 1.5 dB, and in the linear loop at N = 30 g at
  0.8 times (less current in the tail) gives 3.13 dB against 1.34 dB. The read was wrong for the row,
  which asks for the offset after settling. Fix: the settling run also lasts until the model's error stays
  within 5 ps of its final value (2.62 us after the step at slow, 1.13 us at tt and 1.14 us at fast,
  against 1.47, 1.0 and 1.0 us before), and the bench prints the compensator's input over the last 20
  cycles with the part of the figure that the pump spends on it. The loop bench on that tree then read
  0.5, 10.6 and 9.9 ps at tt, slow and fast (of which +6.3 ps at slow and -6.4 ps at fast are still the
  compensator's tail), against 1.4, 59.0 and 14.4 ps in the clean-clone CI run at f518a3f (59.0 again on
  this branch before the change), with the model error unchanged. Its settling time, read against the
  settled error, grew from 1030 to 1340 ns at slow. The settling run costs about 50% more CPU at slow (444
  against 300 CPU s on a loaded machine), and it is about 9% longer at tt and fast.

Drawn ring and band bank
------------------------

Band 0 above 1.6 GHz at slow on the extraction
  With the first-cut followers (emitter resistors 36 um, about 160 uA) the vco bench on the extracted
  cells read band 0 at 0.35 V as 1.403, 1.637 and 1.321 GHz at tt, slow and fast, and the trim search
  picked 8, 14 and 2 where the schematic had picked 7, 12 and 1 (signoff sim at the first drawn commit,
  with the fingers joined). At slow the search's step at trim 12 counted 29 against 32. The extraction
  adds 15 fF to each 354 fF load, but also 6 to 9 fF to each follower output, and the follower's delay is
  the part of a stage delay that the band's tail current does not scale, so band 15 lost more than band
  0 and the trim that centres band 15 lifted band 0 past the row. Two changes were run at slow on the
  extracted netlist. Nine fixed units in place of ten (180 um per stage, 45 um in the replica) gave band
  0 1.507 GHz and an overlap of 12.7%, with the trim at 14 of 15. Followers at 24 um (about 0.24 mA) gave
  1.507 GHz, an overlap of 14.4% and the trim at 12, and were kept. On the drawn cells the vco bench
  then read 1.422, 1.507 and 1.331 GHz for band 0 and 3.596, 3.481 and 3.616 GHz for band 15 (signoff
  run signoff/osc.toml).

Extracted band bank three times slower
  Magic writes every finger as a device, so the band bank's extraction held 207 MOS against the
  schematic's 45, and the vco bench at tt took 261 CPU s against 92 on the schematic. Joining the
  fingers again (``layout/merge_fingers.py``) brought it to 112 CPU s. Band 15 then reads 1.1% higher
  (3.466 against 3.430 GHz, first-cut followers), because the transistor model splits the junction
  edges of one multi-finger device differently from those of single fingers. The band bank's DC
  currents are the same to six digits either way.

Row on the drawn cells not judged
  signoff/osc.toml first listed the bias block and V-to-I with no layout, beside the ring and band bank,
  and the tool then judged range_high_drawn on the schematic only ("bias, vi has no layout yet"). The
  configuration now lists only the two drawn cells, and the vco bench includes the bias and V-to-I
  schematics itself as the drive of the drawn cells.
