Crossing runs
=============

The sign-off corners move process, passives, temperature and supplies together. The crossing runs
take the combinations in between that the specification's ranges still allow, and run each block
bench once at each of them, outside CI. They are judged by the same rows as the sign-off runs. A
miss is recorded here for the design to act on and gates nothing.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors, capacitors, HBTs
     - temperature (C)
     - vdd (V)
     - vcc (V)
   * - slow_cold
     - ss
     - wcs
     - -40
     - 1.14
     - 2.375
   * - fast_hot
     - ff
     - bcs
     - 125
     - 1.14
     - 2.375
   * - ff_wcs
     - ff
     - wcs
     - 27
     - 1.2
     - 2.5
   * - ss_bcs
     - ss
     - bcs
     - 27
     - 1.2
     - 2.5

The corners are defined in ``bench/crossings.toml``. It includes the locked limits and holds the
same library and block benches as ``signoff/pll.toml``, but CI runs only the configurations in
``signoff/`` and never reads it.

Running
-------

``make crossings`` builds the logic and runs ``bench/crossings.py``. The script calls
``signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0`` once for each block bench
(vco, powerup, pump, preset, pfd and compensator) at each crossing corner, two runs at a time, and
each deck runs ngspice on one thread. The pump bench runs without its ten mismatch samples, so its
static phase error is the nominal part only. A whole run takes 2,400 to 2,800 CPU seconds, or about
23 minutes on two cores.

Each run has its own folder ``build/crossings/runs/BENCH/CORNER``. It holds ``run.json`` (exit
status, CPU and wall time) and signoff's folder ``sim/``, with the deck and its log under
``sim/spec/BENCH/CORNER/``. The tables are written to ``build/crossings/`` as ``table.md``,
``results.csv`` and ``runs.csv``.

Every row of ``signoff/pll.limits.toml`` and ``signoff/pll.toml`` whose figure is ``BENCH.NAME`` is
judged on the figure that the bench log prints under that name. Where a name is printed more than
once, the value nearest to failing counts. A row that names other corners is left out. The parser
and the comparison are in ``measure/crossings.py``.

The target fails when a run exits non-zero, or when a row's figure is missing or is not a number.
A miss is printed on a line of its own starting with ``MISS`` and is kept in the tables, but on its
own it does not fail the target. Figures that a stopped run still printed are kept and marked
"run stopped". ``python3 bench/crossings.py --no-run`` judges the logs of the last run again, and
``--bench`` and ``--corner`` select part of the set.

Results
-------

Every figure below comes from ``make crossings`` on 2026-12-21, on the schematic at commit ed04d97
(the last commit that changed ``analog/`` or a block bench), with ngspice 45. Misses are marked
**miss**, and figures that a stopped run printed are marked *stopped*. That run predates the
compensator bench, so lag_ns is listed under the pump bench, which printed it then.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - limit
     - slow_cold
     - fast_hot
     - ff_wcs
     - ss_bcs
   * - vco
     - f_low_ghz (GHz)
     - at most 1.6
     - 1.433
     - 1.358 *stopped*
     - 1.465
     - 1.273 *stopped*
   * - vco
     - f_high_ghz (GHz)
     - at least 3.0
     - 3.493
     - 3.518 *stopped*
     - 3.518
     - 3.508 *stopped*
   * - vco
     - overlap_pct (%)
     - at least 10
     - 20.4
     - **-100 miss** *stopped*
     - 17.4
     - **-100 miss** *stopped*
   * - vco
     - hbt_vce_max_v (V)
     - at most 1.6
     - 1.133
     - 0.937 *stopped*
     - 1.052
     - 1.071 *stopped*
   * - powerup
     - edges_before_release
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - powerup
     - runt_pulses
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - powerup
     - pulses_checked
     - at least 20
     - 24
     - 40
     - 28
     - 40
   * - powerup
     - edges_after_close
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - powerup
     - measures_failed
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - pump
     - static_phase_error_ps (ps), nominal
     - at most 100
     - 13.8
     - 13.4
     - 14.0
     - 23.9
   * - pump
     - lag_ns (ns)
     - at most 3
     - 1.72
     - 2.37
     - 1.94
     - 1.84
   * - preset
     - preset_settle_ns (ns)
     - at most 100
     - **no figure** (run stopped)
     - 31.0
     - 37.1
     - 50.5
   * - pfd
     - reset_pulse_up_ps (ps)
     - 250 to 500
     - **503.3 miss**
     - 323.8
     - 343.0
     - 388.8
   * - pfd
     - reset_pulse_dn_ps (ps)
     - 250 to 500
     - 456.7
     - 310.5
     - 329.5
     - 353.5
   * - pfd
     - phase_ok_lead_2ns, phase_ok_lag_2ns
     - at most 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - pfd
     - phase_ok_lead_300ps, phase_ok_lag_300ps
     - at least 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - pfd
     - phase_ok_lead_threshold_ps (ps)
     - 500 to 1000
     - **425 miss** (no lead up to 1100 ps dropped phase_ok)
     - 575
     - 925
     - 575
   * - pfd
     - phase_ok_lag_threshold_ps (ps)
     - 500 to 1000
     - **1075 miss**
     - 525
     - 925
     - 575
   * - pfd
     - phase_ok_sweep_out_of_order
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - pfd
     - measures_failed
     - at most 0
     - **1 miss**
     - 0
     - 0
     - 0

CPU time of each run, in seconds, as ``wait4`` reports it for the signoff process and its ngspice:

.. list-table::
   :header-rows: 1

   * - bench
     - slow_cold
     - fast_hot
     - ff_wcs
     - ss_bcs
   * - vco
     - 308.8
     - 250.4, stopped
     - 154.8
     - 204.3, stopped
   * - powerup
     - 328.1
     - 306.3
     - 344.8
     - 318.3
   * - pump
     - 31.0
     - 29.7
     - 39.9
     - 37.3
   * - preset
     - 10.1, stopped
     - 7.8
     - 10.7
     - 10.5
   * - pfd
     - 100.8
     - 93.6
     - 92.1
     - 85.1

The 20 runs took 2,764 CPU seconds together, in 23 minutes on two cores. An earlier run of
the same target on the same schematic printed every figure above identically and took 2,428 CPU
seconds.

Misses and stops
----------------

The causes below were read from the run logs, and from a few diagnostic runs of copies of the
generated decks with one line changed (a longer window, a smaller node shunt). No circuit was
changed.

PFD at slow_cold
   The up pulse is 503 ps against at most 500 (478 ps at the slow corner). This corner differs
   from the slow corner only in temperature, so the pulse end (its gates and the rppd and
   cap_cmim delay behind them) is longer at -40 C than at 125 C. The phase_ok window widens too.
   Every lead in the sweep (400 to 1100 ps) kept phase_ok, so the bench found no lead threshold,
   counted it in measures_failed and printed 425 ps as a stand-in value. A lag first dropped
   phase_ok at 1100 ps, so the lag threshold reads 1075 ps. At the slow corner the thresholds
   were 925 and 875 ps.

Preset at slow_cold
   Neither start settled within 5 mV of V_mid inside the bench's 100 ns window (13.0 mV left from
   0 V and 7.6 mV from 1.2 V at 100 ns). The bench then prints no figure, so this run is a stop.
   A copy of the deck with a 400 ns window settled in 137 ns from 0 V and 113 ns from 1.2 V. Every
   node is slow, vctrl most of all, and the nodes end 0.8 mV from V_mid. The row allows 100 ns and
   read 70.5 ns at the slow corner, which differs from this one only in temperature.

VCO at fast_hot and ss_bcs
   Some of the bench's transients found no operating point. gmin and source stepping failed, and
   the node voltages of the bias block's HBT self-heating networks turned NaN. That happened for
   band 9 at both control voltages at fast_hot (2 of 47 transients), and for 20 of 47 at ss_bcs,
   17 of them among the 36 points of the tuning curves. A failed run reads 0 GHz, so a band does
   not rise above its neighbour and the overlap reads -100. The run is void either way. The trim
   search and every run that converged ran normally, and their figures meet the rows. A copy of
   the deck with a 1 GOhm node shunt in place of 10 GOhm left one run without an operating point
   at fast_hot and 22 at ss_bcs. There ngspice reported the failure without the word "Error", and
   the bench still read those runs as 0 GHz.

The lag threshold at fast_hot (525 ps) is 25 ps inside its bound.
