Design review
=============

The plan was reviewed before any design work by working concrete cases through it: headroom, range,
stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run.
Each finding below was shown by a failing case. The table gives its severity, the fix and the run that
covers it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - A change of N, or a comparator offset above 1.1 mV, rails the compensator's coupling node, and the
       filter falls back to Cz = Cp with 13 degrees of phase margin.
     - serious
     - The coupling capacitor and output resistor are removed. The compensator current goes straight into
       Cz and is clipped at 35 uA. The comparator pair is sized for an offset sigma of 0.67 mV.
     - pump bench with 10 mismatch samples (static_phase_error_pump); loop run at tt
     - see README results
   * - R2
     - A change of N whose band search ends 1 to 8% off target still misses 50 ps at 5 us.
     - serious
     - The slow pole is removed with the coupling network and tau_s is 0.5 us.
     - settling row of the model
     - met at tt, slow and fast (model bench)
   * - R3
     - ECL pairs driven from followers see 2 Vbe plus half the swing, up to 2.02 V at -40 C, against the
       1.6 V rating of npn13G2.
     - serious
     - The ring's pairs are cascoded and the dividers stay CML without followers in the data path.
     - hbt_vce_vco and hbt_vce_loop at every corner
     - hbt_vce_vco met at every corner; hbt_vce_loop from the ten-cycle run
   * - R4
     - At Vctrl = 0.6 V a 1.2 V NMOS or PMOS input pair has no headroom, so the replica buffer and the
       comparator lose their gain where every lock starts.
     - serious
     - Every amplifier that takes Vctrl or a TCC node uses an sg13_hv PMOS pair on vcc.
     - pump bench prints the replica and comparator input transconductance across 0.35 to 0.85 V
     - flat within 5% at tt, slow and fast
   * - R5
     - A watchdog sampling the reference fires at every lock, and a stopped reference left the gate open.
     - serious
     - The watchdog watches a toggle made every reference cycle, its flag is sticky, and it clears out_en
       and pump_en until the reference domain restarts acquisition.
     - logic bench stopped-reference case
     - passes (logic bench)
   * - R6
     - An N that no band reaches passed calibration and a count-only detector declared a false lock.
     - serious
     - Lock also needs phase_ok for 64 cycles, and cal_failed rises when lock is not declared within 6 us.
     - logic bench unreachable-N case; model unreachable-N case
     - both pass
   * - R7
     - At power-up the CML retime flop settles by mismatch, so a growing oscillation can pass the gate.
     - serious
     - Reset holds the retime flop and the gate cleared until the logic releases it.
     - powerup bench, with the real bias and ring starting from zero supplies (edges_before_release,
       row powerup_gated)
     - met at tt
   * - R8
     - A slow-branch resistor with -2300 ppm/K moves tau_s to 0.43 us at 125 C and peaking to 1.63 dB.
     - serious
     - The slow branch uses rppd, like Rz.
     - TCC crossing runs and the peaking row
     - rppd used; crossing runs not yet made
   * - R9
     - The all-transistor lock run was budgeted on an assumed step time.
     - minor
     - Lock is judged by the settled phase error over 20 cycles, a 100 ns run is timed first, and the
       bench has 90 minutes.
     - loop bench prints the CPU time of its fits, settling run and ten-cycle run
     - see the closing CPU table of the README
   * - R10
     - A count within one of 32 passes a loop stuck 2% off or ringing.
     - minor
     - The phase_ok condition of R6.
     - logic bench lock cases
     - pass (logic bench)

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - case
     - failing case
     - rule kept
     - status
   * - C1
     - Lock cold with Vctrl high in its band, then heat to 125 C. I_ref R drifting by 5% moves V_mid and I_b,
       and holding the frequency needs Vctrl beyond 0.85 V, while each row calibrates at its own temperature.
     - The control window must hold the search error plus the full temperature and supply drift, and the
       model gets a case that locks cold and heats to 125 C.
     - the model's two drift cases pass at every corner
   * - C2
     - The 3.1 to 1 tail range leaves room for the ring's gain spread only, but I_b follows 1/R of rppd, so
       the slow and fast corners miss 1.6 or 3.0 GHz.
     - The range budget takes resistor and ring spreads together; a coarse mirror trim of I_u set once at
       start-up is the planned remedy.
     - range trim built; range rows met at every corner (vco bench)
   * - C3
     - With the reference stopped, lock and loss_of_lock sit in the stopped reference domain and read locked.
     - The watchdog flag forces lock low and loss_of_lock high without the reference clock, and the
       stopped-reference case checks both flags while the reference is still stopped.
     - the logic bench's stopped-reference case checks both flags while the reference is stopped; passes
   * - C4
     - A write of N during the band search leaves bit 3 kept for the old N, so an N = 16 after N = 30 ends in
       cal_failed.
     - Every accepted write of N after start, in any state, clears the flags and restarts from gate closing
       and preset, with cases that write N during the search and during acquisition.
     - logic bench cases during the trim search, the band search and acquisition pass

Findings on the first closed loop
---------------------------------

The first transistor loop, its benches and its lock transient were reviewed as the plan was, with hand
calculations on the built values, a linear loop check with the measured comparator lag and short block runs.
Findings L1 to L8 changed the plan, and a second review of the changed plan added L9 to L11.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - L1
     - The loop run stopped with "timestep too small" 6 ns after the clear was released, so the gate never
       opened in a closed loop and the spur was taken at the ring.
     - serious
     - The cause of the step failure is mended, and the ten-cycle transistor run and the all-transistor
       target run with the gate open, with spur and runt pulses taken at clk_out.
     - loop bench ten-cycle run at every corner; powerup bench; all-transistor make target
     - make-before-break retime switches; power-up deck through the gate opening at every corner; the ten-cycle runs open the gate at tt, slow and fast and judge spur and runt pulses at clk_out with it open (CI run at 87a7e77)
   * - L2
     - pump_en low cut the pump's bias, so after a release the up current returned after tens of ns and
       the down current later, and a 1 ns phase step grew to 2 ns.
     - serious
     - pump_en low steers both sources into the dummy node with every mirror biased. The loop's phase
       step comes at least 5 reference cycles after pump_en rises.
     - pump bench release and lone-pulse cases at every corner
     - met at tt, slow and fast (pump bench)
   * - L3
     - A comparator lag of 17 ns moved the nominal bandwidth to 5.0 MHz and to 6.2 MHz with 1.7 dB of
       peaking at the tolerance corners.
     - serious
     - The lag is limited (L11), and the model carries the measured value.
     - pump bench lag at every corner; model bandwidth and peaking rows
     - lag 1.5 to 2.7 ns; the model carries the fitted lag
   * - L4
     - 51 pF on the 3 kOhm V_mid source needs 152 ns, so a loop closed after 70 ns started 9% off, and
       the loop bench hid it with ``.ic``.
     - serious
     - A V_mid buffer settles every preset node within 5 mV in 100 ns from 0 V and from 1.2 V, and no
       loop run sets the filter nodes with ``.ic``.
     - preset bench at every corner; model settling row
     - met at tt, slow and fast (preset bench, 19 to 71 ns)
   * - L5
     - A divided clock leading by 3 ns kept phase_ok high, so lock could be declared with a large error of
       that sign.
     - serious
     - A second sampler looks at dn 1 ns after the divided edge.
     - pfd bench with both signs at every corner; logic bench lock cases
     - met at tt, slow and fast (pfd bench); logic bench lock cases pass
   * - L6
     - The all-transistor loop costs 50 to 70 CPU minutes a corner, too long for CI at three corners.
     - serious
     - A settling run with behavioural oscillator and dividers and ten transistor cycles started in lock
       serve in CI; the all-transistor run is a make target with recorded results.
     - loop bench at every corner; all-transistor make target
     - built; the loop bench locks at tt, slow and fast and costs 1395 to 1587 CPU s a corner (CI run at 87a7e77)
   * - L7
     - Band 15 at 0.85 V read 2.565 GHz at slow and band 0 at 0.35 V read 1.747 GHz at fast.
     - serious
     - A range trim scales every tail unit and is picked at each start.
     - range rows at every corner at the picked trim
     - range rows met at tt, slow and fast at the picked trim (vco bench)
   * - L8
     - The vco and pump benches fed their blocks from ideal bias sources, leaving out the bias block's
       spread.
     - serious
     - Every bench whose figure is a row or feeds the model runs the real bias block.
     - vco, pump, preset and model benches
     - built in the vco, pump, preset and model benches
   * - L9
     - A trim anchored at the top left band 0 short at slow, and cooling forced a second trim search that
       took 7.1 us.
     - serious
     - A 4-bit trim of about 6% frequency steps picked for equal margin at both ends, with a range that
       holds the search error plus the drift from -40 to 125 C.
     - range rows at the picked trim; vco bench drift figures; model drift cases; settling row
     - range rows met; the slow corner keeps 0.34% at band 0 after the worst search landing and drift; model drift cases pass
   * - L10
     - A write of N during the trim search took 5.28 us, or left a half-searched trim.
     - serious
     - The write waits for the end of the trim search.
     - logic bench write-during-trim case; model settling cases
     - logic bench write-during-trim case and the model's settling cases pass
   * - L11
     - An 8 ns comparator lag still reached 6.04 MHz, and the loop gain follows the lock point.
     - serious
     - A lag time constant of 3 ns or less, and bandwidth and peaking judged at each N's own band and
       lock point.
     - pump bench lag; model bandwidth and peaking rows over every N at every corner
     - lag under 3 ns at every corner; the model judges each N at its own band and lock point

Findings on the corners and the noise estimate
----------------------------------------------

The logic, model and corners as landed were read again with hand calculations, the noise budget run again
at slow, AC runs of the V-to-I and band bank at three corners and DC points of the bias block.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - V1
     - At slow the jitter estimate is 28.5 to 29.8 ps against 7 ps: the whole tail current rides on a
       bias-derived offset through five stages of small hv MOS mirrors (21 ps) and the quarter-size
       replica of the swing loop adds 18 ps. The tuning path's white floor was read at 10 MHz and
       applied flat.
     - serious
     - The quiet tuning path (filtered coarse current, 20% fine share, degenerated mirrors, at most two
       full-current mirror stages), a replica of half a half stage with a filtered set point and a larger
       swing amplifier, loads at twice the minimum length, and a budget referred with the path's gain at
       each frequency.
     - the model bench's jitter row at slow with its table by source; the phase-noise plot by source
     - open: the quiet tuning path and the new swing loop were designed but not kept; on them the estimate came to 14.57 ps with the first-cut ring, 9.11 and 9.04 ps with the half-stage swing loop (doc/failures.rst, row 5); the budget refers the tuning path with its gain at 21 frequencies (5 a decade) and prints the table by source
   * - V2
     - The tuning path's pole (7.9 to 11.1 MHz at band 15) is in neither the model nor the settling run,
       which hides up to 1.95 dB of peaking at slow.
     - serious
     - The pole at 6 or more times the loop bandwidth at every corner and band, measured by the model
       bench and carried by the model and the settling run.
     - the model bench's pole figures; bandwidth and peaking rows with the pole at every corner
     - the model bench measures the pole at bands 0, 7 and 15, and the model and the settling run carry it; on the first-cut path it is 8.4 to 12.5 MHz at band 15, 2.2 to 2.7 times the largest bandwidth, so the ratio is unmet
   * - V3
     - No run compares the fitted oscillator's gain with the transistor ring at a lock point; a short run at
       slow read a slope 13% under the fit.
     - risk
     - The model bench checks the fit against the transistor ring at the lock points of N = 16 and 30 from
       transients of 60 ns or more, and the ring's response to a small Vctrl step, each within 10%.
     - the oscillator check of the model bench at every corner
     - the check is printed at every corner; the slope misses 10% at N = 30 (up to 16%) and the step's time constant misses it at tt and slow (listed in signoff/pending)
   * - V4
     - The pump bench drives up and dn with ideal identical pulses and runs mismatch at tt only, while the
       closed loop reads 60.3 ps at slow.
     - serious
     - The pump bench takes its pulses from the transistor PFD and runs mismatch at slow as well.
     - pump bench with samples at tt and slow
     - closed: the pump bench takes its pulses from two reference buffers and the PFD driven through
       50 Ohm with 50 ps edges, and draws 10 samples at tt and at slow (worst 76.5 and 66.0 ps, fast
       nominal 6.5 ps, signoff sim on branch pump before its merge); the slow settling run's 59.0 ps was
       the compensator's slow node still following the lock point after the release from V_mid, and
       read once that tail has settled it gives 10.6 ps (doc/failures.rst)
   * - V5
     - The bias block's start-up npn sits in deep saturation (Vce 8 to 14 mV) and is where most of the
       simulator's step stops fall.
     - quality
     - A start-up that turns fully off once the core runs, with no device left in saturation.
     - bias bench start-up from zero at -40, 27 and 125 C at every corner; make loop-full at tt
     - closed: the start-up keeps its sense npn active (base-collector at most 0.248 V) and its kick device carries at most 0.038 nA once the core runs; the bias bench's rows hold at every corner from -40 to 125 C, and the loop bench locks at every corner with it
   * - V6
     - A start sampled on the edge where the stopped-reference flag clears is lost.
     - serious
     - The halted state's exit takes the start of that cycle as well as the registered one.
     - a logic bench case with that timing
     - closed: the halted state's exit takes the start of that edge as well; the logic bench's case
       start_on_resume failed on the earlier sequencer (20 failures, no trim search) and passes with the
       fix (0 failures in 26 cases)

The same reading listed lesser findings, each with what now covers it:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - finding
     - status
   * - A start-only write clears a pending band override, which the register map allows.
     - doc/logic.rst says so under Registers.
   * - loss_of_lock may dip for about 2 ns when the watchdog is acknowledged during the trim search
       (read, not run).
     - open, not run.
   * - The watchdog samples the reference's toggle with the divided clock, so a divided clock near
       50 MHz would alias.
     - open. No search reaches 50 MHz, and no case runs it.
   * - The power-up bench runs at trim 8 at every corner.
     - closed: the deck runs the logic's trim search first and picks 7, 12 and 1 at tt, slow and fast,
       the loop bench's codes; its rows hold at every corner.
   * - The ten-cycle runs at slow and fast take each HBT's temperature rise from the typical seed run.
     - closed by W1: the loop bench reaches its ten-cycle start at its own corner.
   * - The flow bench's message and a dead branch of the loop script say "comes with the band search".
     - closed: the message says the flow script is not written, and the branch is removed.
   * - An estimate of the spur from the ten-cycle pull-in gives -48 to -51 dBc against the -55.8 dBc
       bound.
     - open, not reconciled. Row 3's limit is -32 dBc, so either figure meets it.

Findings on the quiet tuning path
---------------------------------

The plan's answer to V1 to V3 was worked by hand and with short scripts of its equations, the first cut's
measured values and its noise breakdown, before the tuning path was designed.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - V7
     - Icp raised 1.3 times, with the tuning pole at 4 times the bandwidth, reaches 6.23 MHz at fast and
       2.21 dB at slow over the lock points.
     - serious
     - Icp about 1.1 times the first cut's and the tuning pole at 6 or more times the bandwidth; row 4
       judged at each N's own band.
     - the model's bandwidth and peaking rows over every N at every corner with the pole
     - Icp at 1.1 times with the lower-offset compensator holds rows 2, 4 and 6 at every corner (peaking 1.469 dB at slow with the first cut's tuning pole, README); the pole at 6 times the bandwidth waits for the quiet tuning path (signoff/pending)
   * - V8
     - A start 2 us after the bias is up at slow picks trim 15 instead of 12 through the unsettled coarse
       filter, and band 0 moves above 1.6 GHz.
     - serious
     - The filter's resistor is bypassed while the bias starts and for 48 reference cycles after reset,
       and the first trim search waits 64 cycles after reset.
     - tuning-path bench's coarse settling figure at every corner; the model case with a start on the
       first cycle after reset at slow; the logic bench's start-after-reset case
     - the logic's bypass output and start hold are built with a logic bench case, and the model carries the filter and its case; the kept first-cut V-to-I has no coarse filter yet, so the model case runs only on a tuning path with one
   * - V9
     - The ring core's 3.5 ps share had nothing behind it; the first cut measured 5.3 ps.
     - serious
     - The allocation is rebased on measured figures (ring core 4.5 ps with loads at twice the minimum
       length) and the ring core is estimated first.
     - the noise budget's table by source against the allocation
     - the ring core with loads at twice the minimum length estimated 5.24 ps at slow, and 3.72 ps with two-emitter pairs and faster followers (designed and not kept, see doc/failures.rst)
   * - V10
     - The bank diode's channel noise alone gives 4.1 to 5.7 ps at 150 uA and 0.14 V of overdrive.
     - serious
     - The bank diode near 1 mA with about 0.3 V of overdrive, or a fine leg on each tail with the coarse gate line filtered.
     - the noise budget's table by source
     - a diode of 15.5 units at 0.83 mA and 0.27 V was designed (designed and not kept, see doc/failures.rst)
   * - V11
     - V_mid enters the V-to-I with weight g_f V_mid and carried 5 ps of the bias core's noise; the gain
       resistor's and followers' white noise is not diluted by the fine share.
     - serious
     - The V-to-I's bias and its V_mid come from the same filtered reference, and its input-referred noise
       is budgeted on its own.
     - the noise budget's table by source (fine path)
     - designed with the quiet tuning path (not kept); the budget groups the fine path on its own

Findings on the tree after the quiet tuning path's attempts
-----------------------------------------------------------

The tree with the bias start-up, Icp at 1.1 times and the lower-offset compensator was read again, its CI
run made again on a clean clone, and the oscillator check's own measurements put into a linear loop of the
fitted values. W3 to W8 concern the quiet tuning path and the swing loop, which wait for their own work.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - W1
     - The loop bench took its characterisation and its seed run from files that the model bench or another
       corner wrote, so a bench run alone and the same bench in a whole run judged different work, and a
       clean-clone CI run took 268 CPU minutes with the seed run falling back to an 8 ps step.
     - serious
     - No bench reads a file that another bench, corner or earlier run wrote; the loop bench characterises
       and reaches its ten-cycle start at its own corner, and code is shared through one module.
     - the loop bench at each corner and the model bench at each corner, run alone at c1facd7, and the
       clean-clone CI run at f518a3f (README, closed-loop runs and the model bench's section)
     - done: measure/store.py, build/char_store and build/loop_seed are gone and bench/kit.py holds the
       shared code; the ten-cycle start is the deck's own operating point at the bench's corner, with
       vctrl from the bench's own ring step, and two steady runs at every corner; the loop bench took
       972, 824 and 1007 CPU s at tt, slow and fast alone, and about twice that with every core busy, so
       `make test` runs two sign-off runs at a time
   * - W2
     - At slow, N = 30, the ring reads 1.049 GHz/V against the fit's 1.259 and a step time constant of
       24.95 ns against the tuning pole's 16.74, which moves peaking from 1.36 to about 1.55 dB.
     - serious
     - The model and the settling run take the slope at each lock point and the step response from ring
       transients at that corner; where row 4 then misses, the loop is mended.
     - the model's rows 4 and 6 and the oscillator check at every corner; the settling run's model error
     - done but the check at fast: the model carries a slope factor, a dead time and three lags by band
       from the ring's step at the lock point of every even N, and the settling run the same at N = 30
       from its own transient; with them peaking at slow rose to 1.768 dB, and G raised 7% brings it back
       (1.226, 1.376 and 1.247 dB at tt, slow and fast, model bench at c1facd7); the check holds 10% at tt
       and slow, and at fast it misses on a slower second state of the ring's swing loop
       (signoff/pending, oscillator_check)
   * - W3
     - Designs kept on branches were lost, so attempt 5 of the quiet tuning path cannot be rerun.
     - process
     - Every design worth keeping lands on main; one not kept is recorded with its sizes.
     - reading doc/failures.rst
     - open, waits for the quiet tuning path: doc/failures.rst now cites no commit off main, and each
       attempt not kept stands by the sizes given in its note
   * - W4
     - The power-up bench opens the gate 3.5 us before the logic would.
     - bench
     - The bench drives the bypass pins as the logic does and opens the gate once the ring has settled.
     - the power-up bench's rows at every corner
     - open, waits for the quiet tuning path
   * - W5
     - Eight times the replica and amplifier area leaves the swing loop at 6.4 to 7.3 ps, not 2.5 ps.
     - serious
     - Longer replica loads, a larger amplifier pair and a set-point filter at 10 kHz or lower with a bypass.
     - the noise budget's table by source and the drift run
     - open, waits for the quiet tuning path
   * - W6
     - The coarse filter's bypass barely conducts and is released before the bias is up.
     - serious
     - A bypass that conducts at every corner, released and searched about 2 us after reset.
     - the model's start-after-reset case at slow
     - open, waits for the quiet tuning path
   * - W7
     - A 20% fine share swings 6.3 to 1 over the window and loses its slope at 0.35 V.
     - serious
     - A fine share near 30%.
     - the tuning bench's slope over the window
     - open, waits for the quiet tuning path
   * - W8
     - Attempt 5 picks trim 15 at slow and leaves the drawn ring no code.
     - serious
     - The ladder centred so that slow picks at most code 12 on the schematic.
     - the vco bench's trim at every corner
     - open, waits for the quiet tuning path
   * - W9
     - make loop-full at tt stopped ngspice at 3161.4 ns on the retime flop's npn at both 10 and 8 ps.
     - risk
     - Find what the logic's outputs and the flop's nodes do at that edge and mend the cause.
     - make loop-full at tt through 20 output cycles
     - open: a whole run at 10 ps on the tree of e7cd7dd ran through 4 us, and a replay of its logic
       pins found phase_ok low throughout, because the PFD's check chain swallows the divided clock's
       0.45 ns pulse; a PFD whose check chains start from a flop met the pfd bench with that pulse,
       but the ten-cycle deck found no operating point with it, so it was reverted (doc/failures.rst)
