Loop values
===========

The loop is designed from the measured oscillator gain. The table gives each loop quantity as planned
and as measured on the schematic at the typical corner, with the bench that measured it. Where the
measured value moved a parameter of a block, the block's own value is given.

.. list-table::
   :header-rows: 1
   :widths: 34 14 20 32

   * - quantity
     - plan
     - measured, tt
     - bench
   * - pump current Icp, up / down
     - 250 uA
     - 248.5 / 251.1 uA
     - bench/pump.sp (icp_up_ua, icp_dn_ua)
   * - pump mismatch over 0.35 to 0.85 V
     - within 5%
     - 1.14%
     - bench/pump.sp (pump_mismatch_pct)
   * - Rz
     - 1.5 kOhm
     - 1495 Ohm
     - pump helper's operating point
   * - Cz, Cp
     - 20 pF each
     - 4 x 5 pF cap_cmim each
     - analog/filter.sp
   * - comparator transconductance G
     - 0.7 mS
     - 0.699 mS (G Rz = 1.046)
     - bench/pump.sp (comp_g_ms)
   * - compensator clip
     - 35 uA
     - knee at 35 uA, 46 uA at 100 mV
     - bench/pump.sp (comp_clip_ua)
   * - fast branch tau_f
     - 10 ns or less
     - about 3 ns, plus about 17 ns of comparator lag
     - analog/tcc.sp
   * - slow branch tau_s
     - 0.5 us
     - 50 kOhm rppd, 10 pF
     - analog/tcc.sp
   * - V-to-I alpha = 1/(I_b R_v)
     - 0.44 /V
     - 0.58 /V (I_b R_v = 1.73 V)
     - bench/vco.sp, vi alone
   * - oscillator Kvco/f at V_mid
     - 0.44 /V
     - 0.42 to 0.49 /V over the bands, 0.43 /V at 3.0 GHz
     - bench/vco.sp
   * - Kvco at 3.0 GHz
     - 1.32 GHz/V
     - about 1.27 GHz/V
     - bench/vco.sp
   * - PFD reset delay (pulse at zero offset)
     - 250 to 350 ps
     - 344 ps (475 ps at slow)
     - bench/pfd.sp
   * - V_mid
     - 0.6 V
     - 0.5996 V, 3.0 kOhm source
     - bench/bias.sp
   * - I_ref
     - 20 uA
     - 19.98 uA, I_ref R within 0.22% from -40 to 125 C
     - bench/bias.sp

The ring's frequency grows as about the 0.78th power of its tail current, not in proportion, because
about 8 ps a stage of its delay does not scale with current. The V-to-I's alpha was raised from 0.44 to
0.58 /V so that Kvco/f at V_mid stays near the plan's 0.44 /V. Kvco/f then depends on the ring, and
varies by about 8% across the bands.

The comparator is two flipped voltage followers with an rppd between their sources, so G = 2/R tracks
Rz. Its knee is at 35 uA, but the output goes on rising by up to the 10 uA of the input devices. Its
extra lag of about 17 ns is not in the plan's loop numbers, and the model must carry it.

The figures above come from the block benches run at the typical corner on the schematic. The pump
bench's figures are the nominal run; the ten mismatch samples are in the README's results.
