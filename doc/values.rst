Loop values
===========

The loop is designed from the measured oscillator gain. The table gives each loop quantity as planned
and as measured on the schematic at each corner, with the bench that measured it (``signoff sim
signoff/pll.toml BENCH --corner CORNER``). The model bench measures the same quantities again through
its own characterisation decks in ``bench/char/`` and fits the model from them at its corner.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - quantity
     - plan
     - tt
     - slow
     - fast
     - bench (figure)
   * - pump current Icp, up / down (uA)
     - 275
     - 270.1 / 272.7
     - 235.1 / 237.4
     - 313.8 / 317.0
     - pump (icp_up_ua, icp_dn_ua)
   * - pump mismatch over 0.35 to 0.85 V
     - within 5%
     - 1.09%
     - 1.09%
     - 1.19%
     - pump
   * - first pulse after pump_en rises, up / dn, share of a settled pulse
     - 100%
     - 99.9 / 99.8%
     - 100.2 / 99.3%
     - 100.1 / 100.0%
     - compensator
   * - dummy node after a lone 1 ns up / dn pulse (mV)
     - 
     - 117 / 125
     - 98 / 104
     - 142 / 152
     - compensator
   * - comparator transconductance G (mS)
     - 0.7
     - 0.758
     - 0.659
     - 0.853
     - compensator (comp_g_ms)
   * - compensator current at 100 mV input (uA)
     - 35 (clip)
     - 42.4
     - 37.3
     - 48.7
     - compensator
   * - comparator lag, time constant (ns)
     - 3 or less
     - 2.13
     - 2.97
     - 1.65
     - compensator (lag_ns)
   * - tau_f / tau_s (ns)
     - 10 or less / 500
     - 3.7 / 501
     - 4.4 / 617
     - 3.1 / 402
     - compensator
   * - tuning path pole, band 0 / band 15 (MHz)
     - 
     - 21.8 / 11.0
     - 18.2 / 8.4
     - 23.3 / 12.5
     - model (tune_pole_band0_mhz, tune_pole_band15_mhz)
   * - lowest tuning pole over the model's largest bandwidth
     - 6 or more
     - 2.45
     - 2.15
     - 2.54
     - model (tune_pole_ratio_min)
   * - ring slope over the law's at the lock point of N = 16 / 30
     - 
     - 1.094 / 0.853
     - 1.098 / 0.835
     - 0.943 / 0.912
     - model (note lines)
   * - ring step at N = 16 / 30, area above the response (ns)
     - 
     - 9.96 / 16.84
     - 13.44 / 24.95
     - 8.94 / 13.53
     - model (note lines)
   * - ring step at N = 16 / 30, dead time of the fit (ns)
     - 
     - 3.93 / 5.37
     - 5.51 / 5.77
     - 2.88 / 4.32
     - model (note lines)
   * - V_mid (V)
     - 0.6
     - 0.5996
     - 0.5954
     - 0.6054
     - pump
   * - preset to 5 mV of V_mid, from 0 V / 1.2 V (ns)
     - 100 or less
     - 34.9 / 40.5
     - 70.5 / 59.0
     - 19.4 / 25.6
     - preset (preset_settle_ns)
   * - PFD reset pulse, up / dn (ps)
     - 250 to 500
     - 361 / 337
     - 478 / 442
     - 282 / 270
     - pfd
   * - phase_ok, largest lead / lag kept (ps), with a 5 ns divided pulse. With the divided clock's
       real 0.45 ns pulse, phase_ok never rises.
     - under 1000
     - 750 / 700
     - 900 / 850
     - 600 / 550
     - pfd
   * - range trim picked by the search
     - 
     - 7
     - 12
     - 1
     - vco (trim)
   * - band 15 at V_mid at the picked trim (GHz)
     - near 3.2
     - 3.190
     - 3.226
     - 3.146
     - vco

The ring's frequency grows as about the 0.78th power of its tail current at band 15 and about the 0.9th
power at band 0, because part of each stage's delay does not scale with current. The V-to-I's alpha of
0.58 /V holds Kvco/f near the plan's 0.44 /V at V_mid. The range trim switches legs of the V-to-I's
output mirror and scales the I_b part and the Vctrl part of I_u alike, so Kvco/f does not change with it.
Its current span is 3.38 to 1, in steps of 11% at the lowest codes down to 6.6% at the highest.

The comparator's input devices carry 40 uA and its mirrors are short, which keeps the lag under 3 ns at
every corner. The short NMOS mirrors set most of the offset, so their sources sit on 4.7 kOhm, bypassed
by 3 pF above the comparator's bandwidth, and a 22 kOhm trim beside the degeneration resistor returns
the 8% of G that the degeneration takes from the followers' loop gain. The input pair at 0.5 um now
sets most of what remains (about 1.4 of 1.95 mV sigma at fast), and a longer pair would lengthen the lag
past 3 ns at slow. The ten mismatch samples of the pump bench read at worst 73.0, 67.4 and 86.0 ps at
tt, slow and fast, with Icp at 1.1 times the first cut's.

Tuning path pole
----------------

The pole is measured by an AC run of the bias, V-to-I, band bank and ring at their operating point, at
V_mid and the fitted trim, from vctrl to the current of one stage tail. One pole is fitted to the response
up to its 45 degree point at bands 0, 7 and 15, and the time constant is interpolated linearly in the
band code for the other bands (``vco.pole_hz`` in the parameter file). Band 7 lies within 4% of the line
through bands 0 and 15. The pole falls with the band because every tail unit adds gate capacitance to the
bank diode's node. The present tuning path therefore stays at 1.95 to 2.32 times the largest loop bandwidth, far
from the 6 times that the loop needs.

The settling run's behavioural oscillator carries the pole of its preset band as a first-order lag
between vctrl and its frequency law.

Oscillator check
----------------

The fitted oscillator is compared with the transistor ring at the lock points of N = 16 and N = 30, each
at the band and trim that the model's search picks. The ring runs 60 ns at 10 mV below the lock point,
and vctrl then steps by 20 mV. The frequency is read over the last 20 ns before the step and over the last
20 ns of the 100 ns after it, at a 10 ps step, so the swing loop and the tuning path have settled. The step's time constant
is the area above the normalised response, which equals tau for a first-order lag and includes any dead
time. It is compared with 1/(2 pi f_p) of the band's tuning pole. The table comes from earlier runs of 70 and
130 ns at a 4 ps step (model bench by hand); the CI run's errors at 60 and 100 ns and a 10 ps step are in
the README and differ from these by up to 8 points of the step error at fast.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 22 22 18

   * - corner, N
     - band
     - lock point (V)
     - slope, ring / fit (GHz/V)
     - time constant, ring / pole (ns)
     - ring against fit at lock
   * - tt, 16
     - 0
     - 0.638
     - 0.817 / 0.743
     - 9.86 / 7.29
     - -1.5%
   * - tt, 30
     - 12
     - 0.658
     - 1.171 / 1.376
     - 16.07 / 12.91
     - -0.8%

   * - slow, 16
     - 0
     - 0.432
     - 0.661 / 0.625
     - 12.43 / 8.73
     - -1.8%
   * - slow, 30
     - 14
     - 0.607
     - 1.067 / 1.275
     - 25.25 / 18.24
     - -0.6%
   * - fast, 16
     - 1
     - 0.628
     - 0.738 / 0.784
     - 8.30 / 7.19
     - -2.3%
   * - fast, 30
     - 13
     - 0.649
     - 1.349 / 1.452
     - 13.42 / 11.89
     - -1.0%

The slope differs from the fit by 6 to 16%, with opposite signs at the two ends of the range at tt and
slow, and the ring's step is 13 to 42% slower than the pole alone gives. The step starts only about 5 ns after vctrl
moves and then rises faster than a single pole, so the ring and its swing loop add delay that the AC run
of the tuning path does not contain. At slow the model locked N = 30 at trim 11, and the check runs at the
trim and band of each N's own lock.

The ring's response to a Vctrl step is slower than the tuning path's pole alone. It starts after a dead
time of 3 to 6 ns and has an area of 9 to 25 ns, against the 7 to 19 ns of the pole, and its slope at
the lock points runs from 0.84 to 1.10 times that of the fitted law. With it the model read 1.77 dB of
peaking at slow, so the comparator's degeneration resistors are 8% shorter than in the first cut, which
raises G by 7%. A 10% raise put the comparator lag at slow over its 3 ns (doc/failures.rst).
