# Real-number model

The model is real-number SystemVerilog with one block a file, wrapped in `pll_analog` and run around
the real logic of `rtl/` in Verilator (`--binary --timing`). Its parameters come from the JSON parameter
file that the characterisation writes at each corner, and `model/runner.py` turns that file into the
text form the simulation reads, runs the experiments and prints the figures.

## Blocks

| file | module | behaviour |
|---|---|---|
| `vco.sv` | `vco` | f = scale_hz (w i_mid/1 uA)^gamma (i_tail/i_mid)^(gamma k[band]) (1 + drift_per_k_band[band] (T - T_fit)), with w = trim_gain[trim] band_units[band], i_mid the unit current at V_mid and k the band's slope factor; i_tail follows the unit current through the ring's measured dead time and lag of the present band, and the unit current is iu(vctrl) less the unsettled part of the coarse share; iu interpolated linearly in the `iu_a` table (extrapolated past its ends); phase integrated in time, edges placed inside the step |
| `divider.sv` | `divider` | divides by N = 2 (p + 8), takes a new p at the end of each divided cycle, delay `divider.delay_s` on both edges |
| `pfd.sv` | `pfd` | tri-state, both flops cleared `pfd.reset_pulse_s` after both are set, edges ignored during the reset; `phase_ok` is written 1 ns after each reference edge and is low when up is still high then or dn was still high 1 ns after the last divided edge |
| `pump.sv` | `pump` | up and down sources of `icp_up_a` and `icp_dn_a`, no current while `pump_en` is low; keeps the running charge of each source so the filter sees every switching instant exactly |
| `loop_filter.sv` | `loop_filter` | Cp on vctrl, Rz in series with Cz, fast and slow branches, the comparator lag as a pole, compensator current into Cz from the measured law `tcc.law_a` at the lagged branch difference, preset pulling every node to V_mid with time constant `preset.settle_s` |
| `output_gate.sv` | `output_gate` | gate flop on the falling oscillator edge with an asynchronous clear, output = oscillator AND gate |
| `pll_analog.sv` | `pll_analog` | the blocks above, and the phase error at the PFD |
| `pll_params.sv` | `pll_params` | parameters read at run time and the oscillator law |
| `model_top.sv` | `model_top` | testbench: reference, register port, script, log and assertions |

The compensator's law is the table that the characterisation measures at the corner (`tcc.law_a`,
pairs of branch difference fast minus slow in volts and current into Cz in amperes, sign as measured),
interpolated linearly and held at its end values beyond the table. It leaves G by 10% at about 50 mV
and bends unequally on the two sides, so large changes of N and acquisitions see less compensator current
than G gives. The table holds 2 to 128 points in rising volts. `tcc.g_s` (the law's slope at zero
difference) serves only the linear loop of python-control.

The pump sources lose their compliance over the last 100 mV before `pump.v_max_v` (default 1.1 V) and
`pump.v_min_v` (default 0.1 V), so an N that no band reaches drives vctrl to a limit rather than past the
supply.

## Tuning path and coarse filter

Every reset is taken as a power-up. While `rst_n` is low and until `coarse.start_s` after it rises, the
bias has not started and no tail current flows, so the oscillator stands still. From then on the unit
current is iu(vctrl) - share iu(V_mid) (1 - x), where x is the settled fraction of the coarse current. x
starts from zero and follows its step with `coarse.bypass_tau_s` while `coarse_bypass` is high and with
`coarse.tau_s` once it is low. The fine share starts at once. The tail current follows the unit current
through the ring's own step response at the present band. The unit current of `vco.delay_s[band]` ago
(linear between the stored steps) drives a first-order lag of `vco.lag_s[band]`, whose output feeds two
lags side by side, `vco.second_lag_s[band]` carrying the share `vco.second_share[band]` of the current and
`vco.third_lag_s[band]` the rest. A band or trim change therefore acts at once and a change of vctrl after
the dead time and through the lags. Every lag is taken as an exact exponential over each step, so lags of
1e-15 s and no dead time give the oscillator without a lag. The history holds 8192 steps, and a longer dead
time stops the run.

The ring's response to a small Vctrl step starts after 3 to 6 ns, rises steeply and ends in a slower
tail, so one lag with a dead time left up to 18% of the step between the model and the ring at N = 16
(tt). The two lags side by side follow the tail.

The band's slope factor k scales the law's exponent about the unit current at V_mid. At V_mid the law is
therefore unchanged, so the band and trim searches see the same frequencies as with k = 1, and elsewhere
the slope df/dvctrl is k times that of the plain law. The characterisation sets k so that the slope across
its step at the lock point is the ring's (see below). Bands between the measured ones take values linear in
the band code, and bands beyond the outer ones take the nearest measured value.

The law that the runner and the band check use (`oscillator_hz`) is the settled one, with x = 1 and no
lag. Every experiment except `coarse_start` writes its first start only once x is within 1e-4 of 1
(script command `wait_coarse`), so its figures are those of a settled bias. Note that a fine share
running alone (about a fifth of I_u) puts the divided clock near 50 MHz, where the reference watchdog
aliases and sets `loss_of_lock`. The model therefore keeps the whole tail current off until the bias
starts, as the fine share comes from the same bias.

## Time step

The filter is integrated by fourth-order Runge-Kutta on a fixed grid of 20 ps, with the pump charge of
each step taken from the running charge, so no pulse edge is lost between grid points. The oscillator
integrates its phase by the trapezoidal rule on the same grid, offset by half a step, and reads vctrl
extrapolated with the slope that the filter exports. Each oscillator edge is placed inside its step at
the time its phase crosses the half cycle, on a 1 fs time resolution. With the nominal parameters the
phase error of a 1 ns step response at N = 30 differs by at most 0.005 ps between the 20 ps step and a
2 ps step (model, `phase_step_response` with `solver_step_s`), and the error over a whole acquisition
at N = 30 differs by at most 0.005 ps from a run with a 1 ps step.

Verilator 5.046 drops the fraction of `$realtime` when it is scaled inside one expression, so every block
passes it through `pll_params::seconds()`. It also runs an intra-assignment delay on a non-blocking
assignment as a blocking delay, so delayed edges are forked off in small tasks.

## Ports of pll_analog

| port | dir | type | function |
|---|---|---|---|
| clk_ref | in | logic | reference clock |
| band, trim | in | logic [3:0] | band and range trim codes |
| p | in | logic [2:0] | divider program, N = 2 (p + 8) |
| preset, pump_en, out_en, clear | in | logic | from the logic |
| temp_c | in | real | die temperature for the oscillator drift |
| rst_n | in | logic | reset of the logic, restarts the coarse bias |
| coarse_bypass | in | logic | from the logic, bypasses the coarse filter's resistor |
| clk_div, phase_ok | out | logic | to the logic |
| clk_out, osc, gate | out | logic | gated output, oscillator and retimed gate |
| vctrl | out | real | control voltage |
| phase_error_s | out | real | divided edge time minus the nearest reference edge time, positive when the divided clock lags |
| error_ref_time_s | out | real | reference edge time of that error |
| error_strobe | out | logic | toggles with each new error |

## Parameters

The runner reads the JSON parameter file of the project, with these extra keys, and writes one
`name index value` line a parameter for `pll_params::load()`.

| key | meaning | default |
|---|---|---|
| temp_c | temperature the oscillator fit was made at | 27, 125 or -40 C for tt, slow and fast |
| pump.v_max_v, pump.v_min_v | pump compliance limits | 1.1 V, 0.1 V |
| vco.drift_per_k_band | relative frequency change per kelvin of each band code, 16 values | drift_per_k for every band |
| preset.settle_s | time constant of the preset pull toward V_mid (not a settling time) | none, required |
| tcc.law_a | compensator current into Cz against the branch difference, 2 to 128 (volts, amperes) pairs in rising volts | none, required |
| preset.settle_5mv_s | worst preset settling time to 5 mV, only checked to be above settle_s | none |
| vco.pole_hz | tuning path's pole in Hz for each band, at V_mid and the fit trim, 16 positive values (the noise budget and the tune_pole figures use it) | none, required |
| vco.slope_factor | factor on the law's exponent about V_mid for each band, 16 positive values | none, required |
| vco.delay_s | dead time of the ring's step response for each band, 16 values of zero or more | none, required |
| vco.lag_s | first lag of the ring's step response for each band, 16 positive values | none, required |
| vco.second_lag_s, vco.third_lag_s | the two lags side by side after it, 16 positive values each | none, required |
| vco.second_share | share of the step through the second lag, 16 values from 0 to 1 | none, required |
| coarse.share | I_c/I_u at V_mid, from 0 to below 1 | none; without the coarse section the tuning path has no coarse filter, the bias counts as started at reset and coarse_start is not run |
| coarse.tau_s | coarse filter time constant with the bypass low | as coarse.share |
| coarse.bypass_tau_s | coarse filter time constant with the bypass high, below tau_s | as coarse.share |
| coarse.start_s | time from reset release at which the bias has started | as coarse.share |

The characterisation measures the drift at two fixed points (band 0 at 0.35 V and band 15 at 0.85 V) and
interpolates it linearly over the band code between them. Because each measured band is paired with one
vctrl, the drift is not split into a band and a vctrl dependence, so the model carries it by band only.
`drift_per_k` stays in the file as the worst measured point for readers that want one figure.

`nominal_parameters()` gives the plan's loop values: Icp 250 uA, Rz 1.5 kOhm, Cz = Cp = 20 pF, G 0.7 mS
up to a clip at 35 uA (a four-point law), tau_f 3 ns, tau_s 0.5 us, lag 3 ns, alpha 0.58 /V at V_mid 0.6 V, gamma 0.78, band units
10 + code, trim gain 1.08 per code, and band 15 at V_mid at 3.2 GHz at trim 8. Its tuning path's pole is
28 MHz in every band (six times the planned 4.65 MHz), taken as the first lag with no dead time, the
other two lags at 1e-15 s and a slope factor of 1, and its coarse filter has share 0.8, 1.6 us, 40 ns
bypassed and a bias start 300 ns after reset. These are planning values, not measurements.

## Experiments

| experiment | run | figure |
|---|---|---|
| bandwidth and peaking | every even N from 16 to 30, each at the band and trim of the logic's own search; 23 tones from 0.39 to 20 MHz of 2 ps each, with seeded phases, modulate the reference together from the start; the response is taken over 1024 cycles from 5 us after the loop closes | bandwidth_min_mhz, bandwidth_max_mhz, peaking_db |
| linear loop | python-control, L(s) = Icp Kvco T(s)/(N s Y(s)) with the comparator lag, the band's step response T(s) (dead time as a third-order Pade, then the lags) and Kvco at each N's lock point | note lines beside the figures |
| settling | the 56 ordered changes of N as one walk in four runs with seeded start phases and write times, a write of N = 30 during the trim search, and the change of N after each drift case; settled when the error stays within 50 ps of the mean of the last 20 cycles before the next change, 7 us after the write | settle_us |
| acquisition | N = 16 with band 0 forced and its unit weight moved so that it starts 8.1% above or below N f_ref at V_mid (half a band step plus one count), four start phases each; settle time from the loop closing | note line |
| cases | stopped reference, refused N, N that no band reaches, writes during the band search and during acquisition, two drift cases | model_cases, model_assertion_failures |

The bandwidth is the -3 dB point against the unity gain of the closed loop, interpolated on log
frequency, and the peaking is the largest gain in dB. The response does not move by more than 0.1% when
the tone amplitude goes from 0.5 to 8 ps.

An N whose run does not end in lock leaves out the three bandwidth figures, so their rows fail, and a
note names it. A change of N that never settles counts as the whole 7 us. Each run's changes, with N before and after, are
written to `settle.csv` in the run folder. A case that fails stays in and is printed
with its failed assertions.

| case | script | expected |
|---|---|---|
| stopped_reference | lock at N = 24, stop the reference for 0.5 us, restart it | lock low, loss_of_lock high, gate closed and pump off while stopped, relock |
| refused_n | lock at N = 20, write N = 17 | cal_failed |
| unreachable_n | oscillator scaled so that trim 15, band 15 tops out 2% below 3.0 GHz, start at N = 30 | cal_failed, no lock, gate closed |
| write_in_search | N = 30 written, then N = 16 0.6 us later | lock, no cal_failed |
| write_in_acquisition | N = 18 written, then N = 26 2.2 us later | lock, no cal_failed |
| drift_heated | lock N = 30 at -40 C, heat to 125 C over 10 us, write N = 16 | lock held, relock, no cal_failed |
| drift_cooled | lock N = 16 at 125 C, cool to -40 C over 10 us, write N = 30 | lock held, relock, no cal_failed |
| coarse_start | reset, start sampled on the first edge out of reset at N = 16, then a second start once the coarse filter has settled | coarse current within 0.5% of its final value when the first trim search starts, both lock, the same trim from both searches, band 0 at 0.35 V at most 1.6 GHz at that trim |

Four assertions run in every run:

| assertion | rule |
|---|---|
| gating | no rising output edge while lock is low, except within 1.5 oscillator periods of lock falling |
| runt | the retimed gate never moves while the oscillator is high |
| lock | lock never stays high 8 cycles after a cycle with a phase error beyond 1 ns |
| band choice | when the loop closes after a search, the band is no more than two counts (2/32 + 0.5%) further from N f_ref at V_mid than the best band |

## Phase step

`phase_step_response(params, run_dir, n=30, step_s=1e-9, start="locked", ...)` returns the phase error
at the PFD after a step of the reference, for comparison with a transistor run. Its docstring lists the
arguments. A locked start steps the reference 2 us after lock. A release start rewrites N so that the
filter is preset to V_mid with the pump off, and steps the reference `release_cycles` reference cycles
after pump_en rises. Two cycles before the release, when the oscillator has run at V_mid for nine cycles, the reference is moved so
that the error at the first edge after the release is `release_error_s`. The runner fails when the model misses
that error by more than 50 ps. The pump already acts on the release edge, so a positive error there comes back
some 20 ps smaller. With `ref_period_s` the reference steps in frequency instead (script command
`ref_period`): the edge already scheduled keeps its time and every later edge follows one new period after
the one before.

## Results with the plan's values

These figures come from the model with `nominal_parameters()` (`python3 model/runner.py nominal`,
Verilator 5.046), not from a corner fit. They stand until the characterisation supplies measured
parameters.

| figure | value |
|---|---|
| bandwidth_min_mhz | 3.891 (N = 24, band 6, lock at 0.739 V) |
| bandwidth_max_mhz | 4.285 (N = 18) |
| peaking_db | 1.036 |
| settle_us | 3.545 (N = 16 to 30, written during the trim search) |
| acquisition from band 0 8.1% off at N = 16 | 2.29 us from the loop closing (slowest of 8 start phases) |
| model_cases | 8, all passed |
| model_assertion_failures | 0 |

The tuning path's pole at 28 MHz raises the bandwidth by 8 to 9% and the peaking by about 0.09 dB
against the same loop without it. The python-control loop of the same parameters, with the pole, gives
within 1% of the model's bandwidth at every N, with peaking within 0.01 dB and 61 to 62 degrees of phase
margin. In `coarse_start` the coarse current is within 0.01% of its final value when the first trim
search starts on edge 104, and both starts pick trim 8. The model runs took 62 CPU s while a CI run
shared the machine, and the build of the model takes about 38 CPU s.

## Using pll_analog in another testbench

Compile the model files with `--timescale 1ps/1fs` (the logic files carry no timescale of their own),
write the parameters with `write_parameter_text(params, path)`, and call `pll_params::load(path)` at
time 0. Every block waits for `pll_params::loaded`. `pll_params::vco_start_phase` (0 to 1) sets where the
oscillator starts in its cycle and must be set before the load.

## Running

| command | what it does |
|---|---|
| `python3 model/runner.py PARAMS.json` | builds the model and prints the figures at the corner of the file |
| `python3 model/runner.py nominal` | the same with the plan's loop values |
| `python3 model/runner.py PARAMS.json --phase-step STEP.csv` | writes the locked 1 ns step response at N = 30 |
| `make -C model` | builds `build/model/model_top` |

From Python, `run_model(params, run_dir)` runs every experiment and returns the figures. `MODEL_JOBS`
(default 2) sets how many simulations run at once. A failed build, a crashed run or a log line that does
not parse makes the runner exit non-zero without figures.
