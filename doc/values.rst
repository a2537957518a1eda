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
     - 250
     - 248.4 / 250.9
     - 211.3 / 213.5
     - 290.6 / 293.6
     - pump (icp_up_ua, icp_dn_ua)
   * - pump mismatch over 0.35 to 0.85 V
     - within 5%
     - 1.14%
     - 1.15%
     - 1.24%
     - pump
   * - first pulse after pump_en rises, up / dn, share of a settled pulse
     - 100%
     - 100.2 / 99.7%
     - 100.1 / 99.2%
     - 100.1 / 100.0%
     - pump
   * - dummy node after a lone 1 ns up / dn pulse (mV)
     - 
     - 108 / 116
     - 88 / 94
     - 132 / 142
     - pump
   * - comparator transconductance G (mS)
     - 0.7
     - 0.700
     - 0.616
     - 0.790
     - pump (comp_g_ms)
   * - compensator current at 100 mV input (uA)
     - 35 (clip)
     - 41.7
     - 36.7
     - 47.9
     - pump
   * - comparator lag, time constant (ns)
     - 3 or less
     - 1.89
     - 2.70
     - 1.46
     - pump (lag_ns)
   * - tau_f / tau_s (ns)
     - 10 or less / 500
     - 3.5 / 501
     - 4.3 / 618
     - 2.8 / 403
     - pump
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
   * - phase_ok, largest lead / lag kept (ps)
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
every corner. The price is the input offset: ten mismatch samples give a sigma of about 2.4 mV against
the plan's 0.67 mV, so the static phase error of the pump bench reaches 78 ps (see the README).
