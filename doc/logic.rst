Logic
=====

The control logic is synthesisable SystemVerilog under ``rtl/``, with
``pll_logic`` as its top. It runs from the 100 MHz reference, except for an
8-bit Gray counter of divided-clock edges and the reference watchdog, which
run from the divided clock (up to 250 MHz). The register port is synchronous
to the reference. Each output drives its analog block through a kit buffer
cell (``sg13g2_buf_1`` on vdd).

Every output comes straight from a flip-flop, except four that combine a
reference-domain flip-flop with the watchdog flag, which is itself a
flip-flop in the divided-clock domain:

==================== ===================================
output               function
==================== ===================================
``pump_en``          pump enable flop and not the flag
``out_en``           output enable flop and not the flag
``lock``             lock flop and not the flag
``loss_of_lock``     loss-of-lock flop or the flag
==================== ===================================

The logic is split into ``pll_regs`` (registers), ``pll_sequencer``
(sequence, trim and band search, flags), ``edge_counter`` (divided-clock
counter and its snapshot), ``lock_detect``, ``ref_watchdog`` and
``startup_timer`` (coarse filter bypass and trim hold), with a two-flop reset
synchroniser (``reset_sync``) for each clock domain.

Ports of pll_logic
------------------

============= ===== ====== ===========================================================
port          width dir    function
============= ===== ====== ===========================================================
clk_ref       1     in     reference clock, 100 MHz
clk_div       1     in     divided clock, clocks the edge counter and the watchdog
rst_n         1     in     reset, asserted low
phase_ok      1     in     no PFD pulse still on about 1.5 ns after either input edge
wr_en         1     in     register write strobe
addr          1     in     register address
wdata         8     in     register write data
band          4     out    band code to the band bank, also the band readback
trim          4     out    range trim to the V-to-I, also the trim readback
p             3     out    divider program, P - 8
preset        1     out    holds the filter and TCC nodes at V_mid
pump_en       1     out    enables the charge pump (loop closed)
out_en        1     out    opens the output gate through the retime flop
clear         1     out    holds the retime flop and the gate cleared
lock          1     out    lock flag
loss_of_lock  1     out    lock was lost or the reference stopped
cal_failed    1     out    calibration failed or a write of N was refused
coarse_bypass 1     out    bypasses the resistor of the coarse current's filter
============= ===== ====== ===========================================================

``pll_logic`` has two parameters, ``COARSE_BYPASS_CYCLES`` (88) and
``TRIM_HOLD_CYCLES`` (104), which set the start-up timing below.

Registers
---------

The register port is write-only. A write takes effect on the reference edge
that samples ``wr_en`` high, and the band and trim in use are read back on
their output pins.

======= ========== ===== ==============================================================
address field      bits  meaning
======= ========== ===== ==============================================================
0       n          7:0   divide ratio N, even, 16 to 30. Any other value is refused,
                         N keeps its value and ``cal_failed`` is raised.
1       start      0     starts acquisition with a trim search, clears itself
1       override   1     skip the band search and use the band field
1       band       7:4   band code used while override is set
======= ========== ===== ==============================================================

After reset N is 16 and the band field is 8. The divider program is
``p = N/2 - 8``, so N = 30 gives ``p = 3'b111``. Before the first start a
write of N only sets the register, and ``p`` follows it.

A write to address 1 loads start, override and band together. A write that
sets only start therefore clears an override written before it, and the
sequence that it starts runs the band search. To start on a written band,
set start, override and band in the same write.

Sequence
--------

A start closes the gate and runs the whole sequence:

1. The gate closes. ``out_en``, ``lock`` and ``pump_en`` fall, and ``clear``
   rises one cycle later, so the retime flop takes ``out_en`` = 0 on a falling
   oscillator edge before it is held.
2. The filter and TCC nodes are preset to V_mid for 10 cycles (100 ns) with
   the pump off. The codes change on the first preset edge, while the gate is
   already closed.
3. The trim search sets the range trim (after a start only).
4. The band search picks the band at the written N.
5. The preset is released and the pump is enabled on the same edge, which
   closes the loop. The lock detector starts.
6. At lock, ``lock`` and ``out_en`` rise and ``clear`` falls on the same edge.

The preset stays on from step 2 until the loop closes, so both searches count
at V_mid. The times below count reference edges from the edge that samples
the write (edge W).

========================================================== ===========
event                                                      edge
========================================================== ===========
``out_en``, ``lock`` and ``pump_en`` fall, flags cleared   W + 1
``clear`` and ``preset`` rise, codes change                W + 2
trim search, four steps of 20 cycles                       W + 12
band search, 3 x 20 + 2 x 36 cycles                        W + 92
loop closes (preset off, pump on)                          W + 224
lock, earliest                                             W + 354
``cal_failed`` on a lock time-out                          W + 824
========================================================== ===========

The first trim search after reset can start later than W + 12 (see Start-up
below). A write of N after a start skips the trim search, so the band search
runs from W + 12 to W + 144 and the loop closes at W + 144. When the fourth
band step ends on band 15 the fifth count is skipped and the search is 36
cycles shorter. With override set, the loop closes on the written band at W +
92 after a start and at W + 12 after a write of N. ``bench/logic_cosim.sp``
shows the start path in d_cosim: the start is sampled at 115 ns (edge 7 after
the release of ``rst_n``), the trim search waits until edge 104 (1085 ns), the
preset is released at 1885.3 ns and lock follows 130 cycles later at 3185.3
ns.

Start-up
--------

The coarse share of the oscillator's tail current passes an RC filter of
1.6 us (2 us with slow passives). Its bias starts after power-up, so a trim
search that counted before the filter had settled would pick a code that is
too high. ``coarse_bypass`` bypasses the filter's resistor while ``rst_n`` is
low and for 88 reference edges after it rises, so the filter follows the
bias with a short time constant while it starts. The first trim search after
reset then waits until edge 104. Edges are counted from the rise of ``rst_n``
and include the two edges of the reset synchroniser, so the register port
takes its first write on edge 3.

=========================================== ====
event                                       edge
=========================================== ====
first write taken by the register port      3
``coarse_bypass`` falls                     88
first trim search starts, at the earliest   104
=========================================== ====

A start written earlier is kept. The gate closes and the preset begins as
usual, and the preset is held with band 15 and trim 8 until edge 104, when the
trim search starts. A start written on edge 3 therefore starts its trim
search at edge 104 instead of edge 15, and the rest of the sequence follows
the table above from there. A start written on edge 92 or later is not
delayed. The hold applies only to the first trim search after reset, and
``coarse_bypass`` stays low until the next reset. A write of N during the
hold is treated as one during the trim search.

Trim search
-----------

The trim search runs with P forced to 8 (N = 16), band 15 and the filter at
V_mid. It is a binary search of four steps on ``trim[3:0]``, most significant
bit first, starting from 8. Each step holds its code for 4 cycles of settling,
then counts divided edges over 16 cycles, so the target is 32 (3.2 GHz). A
step keeps its bit when the count is below 32, because a higher trim gives
more current and a higher frequency. The search then keeps, among the four
codes it counted, the one whose count is nearest 32, with a tie going to the
lower code. The trim then holds until the next start.

Band search
-----------

The band search runs at the written N with the chosen trim. It is the same
binary search on ``band[3:0]`` starting from 8. The first three steps count
over 16 cycles against 16, and the fourth over 32 cycles against 32. The
result is the highest band below the target, and one band of the pair around
the target (the result and the band above it) now has a count over 32 cycles.
A fifth step counts the other band of the pair over 32 cycles:

- If the fourth step kept its bit, the fifth step counts the band above the
  result. There is none above band 15, and the fifth step is then skipped.
- If the fourth step dropped its bit, the band above the result is the band
  it counted, and the fifth step counts the result itself.

The band of the pair whose count is nearer 32 is kept, with a tie going to
the lower band. If that count is more than 3 from 32, ``cal_failed`` is
raised, the loop is not closed and the gate stays closed.

The first three steps resolve one count in 16 (6%), which is finer than a
band at the bottom of the range but coarser than the 3.5% between bands at
the top. A wrong decision on the second bit then leaves the pair two bands
from the target, so the chosen band is not always the nearest. The settling
budget allows a start 8.1% off (2.6 counts), which the logic bench checks at
every band search that has a band within one count of the target.

Lock detector
-------------

The detector runs while the loop is closed. It takes a snapshot of the
divided-edge count every 32 reference cycles, starting from the cycle in
which the loop closes, and samples ``phase_ok`` on every reference edge.
``phase_ok`` comes from kit flip-flops clocked about 1.5 ns after each input
edge, and the divided-edge result passes through the reference-side flop, so
it changes only after a reference edge and one register samples it. An error
of either sign beyond 1 ns drops it (the PFD bench reads thresholds of 575 to
925 ps over the corners).

================================================================== ==========================
condition                                                          result
================================================================== ==========================
count within 1 of 32 for four windows in a row                     lock, with the next row
``phase_ok`` high for 64 cycles in a row                           lock, with the row above
count off by 2 or more in one window                               loss of lock
``phase_ok`` low for 4 cycles in a row                             loss of lock
no lock within 600 cycles (6 us) of closing the loop               ``cal_failed``
================================================================== ==========================

On a time-out the pump is switched off and the gate stays closed. On a loss
of lock, ``lock`` and ``out_en`` fall, ``clear`` rises one cycle
later and ``loss_of_lock`` is set. The loop stays closed, lock can be
declared again, and the 6 us time-out starts again.

Changes of N
------------

Every accepted write of N after a start clears the flags and runs the
sequence again from gate closing and preset, in any state (preset, band
search, acquisition, lock or ``cal_failed``), so no band chosen for an old N
survives. The trim is kept.

A write of N that arrives during a trim search, or during the preset that
precedes it, clears the flags and leaves the trim search running. The band
search that follows it uses the new N, so the write is acted on once the trim
search ends. The longest path from a write of N to a settled loop is then the
trim search, the preset, the band search and the acquisition
(0.8 + 0.1 + 1.32 + 2.3 = 4.52 us).

A refused write (an odd N, or N outside 16 to 30) only raises
``cal_failed``. N, the sequence and the lock flag are left as they were.

Flags
-----

============= ======================================== ===============================
flag          raised by                                cleared by
============= ======================================== ===============================
lock          lock declared                            gate closing, loss of lock,
                                                       watchdog
loss_of_lock  loss of lock while locked, watchdog      start, accepted write of N
cal_failed    refused write, band search more than 3   start, accepted write of N
              counts off, lock time-out
============= ======================================== ===============================

``loss_of_lock`` and ``cal_failed`` are sticky. After a loss of lock or a
stopped reference the loop can lock again while ``loss_of_lock`` stays set.

Reference watchdog
------------------

A stopped reference stops the logic's own clock, so the watchdog runs in the
divided-clock domain. The reference domain flips a toggle on every falling
reference edge, clear of the rising edges that line up with the divided
edges at lock. The divided-clock domain takes the toggle through two
flip-flops and sets its flag on the fourth divided edge without a change,
which is 6 to 7 divided cycles after the last falling reference edge. The
watchdog arms itself at the first change after reset, so a reference that
is held in reset does not fire it.

Until the flag rises the PFD keeps ``dn`` on, so the control voltage and the
frequency only fall. The flag then clears ``out_en`` ahead of the retime
flop, drops ``pump_en`` (the control voltage holds) and forces ``lock`` low
and ``loss_of_lock`` high, all without the reference clock. ``clear`` stays
where it was, and the retime flop closes the gate on the next falling
oscillator edge.

The flag stays set until the reference returns. The reference domain takes
the flag through two flip-flops and returns it to the divided-clock domain as
the acknowledge, which clears it. While the flag is seen the sequencer holds
the gate closed and the pump off, and once it has cleared the sequence runs
again from gate closing and preset (with the trim search if none has finished
since the last start). ``loss_of_lock`` stays set. Before the first start
the logic returns to idle instead. A start sampled on the edge on which the
flag clears is taken as well, and the sequence follows the timing table
above from that edge (edge W). The flag can fire again while the acknowledge
is still high, so a reference that stops again during the handshake is still
seen.

Resets
------

``rst_n`` is asserted asynchronously and released synchronously, through a
two-flop synchroniser in each clock domain. Reset holds ``clear`` high, so the
retime flop and the gate are cleared from power-up. After reset ``band`` = 8,
``trim`` = 8, ``p`` = 0, ``preset`` = 1, ``clear`` = 1, ``coarse_bypass`` = 1
and every other output is 0.

Note that an asynchronous reset while the gate is open raises ``clear``
without waiting for a falling oscillator edge, so it can cut one output
pulse.

Co-simulation
-------------

The logic enters ngspice through the XSPICE model ``d_cosim`` and a shared
library built by Verilator. Verilator's ``vlnggen`` script reorders the ports
of the top module, so the wrapper ``pll_logic_cosim``
(``rtl/cosim/pll_logic_cosim.v``) has exactly one input vector and one output
vector. In the instance line of a deck the first node of each vector is its
most significant bit.

=== ============== === ==============
bit ``in[13:0]``   bit ``out[18:0]``
=== ============== === ==============
                   18  coarse_bypass
                   17  trim[3]
                   16  trim[2]
                   15  trim[1]
                   14  trim[0]
13  wdata[7]       13  cal_failed
12  wdata[6]       12  loss_of_lock
11  wdata[5]       11  lock
10  wdata[4]       10  clear
9   wdata[3]       9   out_en
8   wdata[2]       8   pump_en
7   wdata[1]       7   preset
6   wdata[0]       6   p[2]
5   addr           5   p[1]
4   wr_en          4   p[0]
3   rst_n          3   band[3]
2   phase_ok       2   band[2]
1   clk_div        1   band[1]
0   clk_ref        0   band[0]
=== ============== === ==============

The library is built by ``make -C rtl logic`` into
``build/logic/pll_logic_cosim.so``. ``vlnggen`` names the library after the
first ``.v`` file on its command line, which is why the wrapper is a ``.v``
file. The path in the ``simulation`` parameter of the ``d_cosim`` model is
handed unchanged to ``dlopen()``. A relative path is therefore taken from the
directory ngspice runs in, not from the deck, and a bare name such as
``pll_logic_cosim`` is searched for on ``LD_LIBRARY_PATH`` and in ngspice's
own library folder. A library that cannot be loaded is not fatal in ngspice.
The run goes on with every output at 0, so a deck must check its measures.

``d_cosim`` starts every output at 0, and Verilator sees no reset edge when
``rst_n`` is low from time 0. The outputs therefore take their reset values
at the first reference edge, not at time 0.

Every bridge and gate delay is set in the deck, because the XSPICE default
is 1 ns. ``bench/logic_cosim.sp`` uses 10 ps for ``adc_bridge``, 150 ps for
``d_cosim`` and 50 ps edges for ``dac_bridge``.

Verification
------------

The logic bench (``sh tests/logic/run_bench.sh``, bench ``logic`` of
``signoff/pll.toml``) first runs the reset test in Icarus Verilog
(``tests/logic/run_reset.sh``). The test asserts ``rst_n`` with both clocks
stopped, runs the clocks, releases the reset, and checks every output for
unknown values and for its reset value at each step. It prints
``reset_unknowns``, and any unknown output fails it.

The bench then builds ``tests/logic/bench.sv`` with the logic and the
real-number model of the analog blocks (``model/``, through its wrapper
``pll_analog``) in Verilator, and closes the loop. The model runs with the
bench's own nominal parameters: alpha 0.58 /V,
an exponent of 0.78, trim steps of 8.15% in current, band units of 10 + code,
Icp 250 uA, Rz 1.5 kOhm, Cz = Cp = 20 pF, a TCC of 0.7 mS clipped at 35 uA
with tau_f 3 ns, tau_s 0.5 us and a 3 ns lag, a preset time constant of
20 ns, a tuning path pole of 28 MHz in every band, a coarse share of 0.8
whose filter has 1.6 us (40 ns bypassed) and whose bias starts 300 ns after
each reset, and a 10 ps step. With these values band 15 at trim 8 and V_mid
runs at 3.2 GHz once the coarse filter has settled.

The bench counts the divided edges through its own copy of the Gray counter
and snapshot, so it knows each count that the logic acts on. From the
recorded outputs it checks every step of each search against the rules above
(codes, timing, the bit kept, the code or band kept and the final tolerance),
compares each count with the model's frequency within 1.5 counts, and checks
the lock rule, the 6 us time-out, the closing order of ``out_en`` and
``clear``, and that the band, trim and ``p`` never move while the gate is
open. A case that fails stays in the list. Every case that resets the logic,
except ``start_first_cycle``, waits 104 cycles after the release before its
first write, so its start is not held.

============================== ===================================================================
case                           checks
============================== ===================================================================
reset                          reset values through reset and release, ``coarse_bypass`` falling on
                               edge 88, no flag from the watchdog
refused_n14, refused_n32       N outside 16 to 30 raises ``cal_failed`` and leaves N at 16
start_lock_n16, start_lock_n30 start, trim search, band search, lock, 1000 cycles locked with the
                               output at N times the reference and no loss of lock
refused_n17_locked             odd N while locked: ``cal_failed``, lock, N and band unchanged
change_locked_n18 to n30, n16  a write of N while locked at every N, relock
change_during_trim             N = 30 written in the trim search: the trim search runs on, the band
                               search uses N = 30
change_during_band_search      a second write restarts the band search, the preset never drops
change_during_acquisition      a write while acquiring: pump off, preset, band search, lock
stopped_reference              2 us without reference: the control voltage only falls, the flags
                               are right and the gate closed while stopped, restart and relock
start_while_locked             a start while locked closes the gate and runs the trim search again
loss_of_lock                   a 10% step of the oscillator while locked: loss of lock, clear after
                               out_en, relock with ``loss_of_lock`` held
override_band                  override after a start and after a write of N, band readback
unreachable_band               band 15 tops out 2% below N = 30 where the pump runs out of
                               compliance: ``cal_failed`` from the search or the time-out, no lock,
                               gate closed, then a write of N = 16 locks again
unreachable_timeout            band 15 counts 29.5 and the pump cannot raise the control voltage
                               above 0.62 V: ``cal_failed`` 600 cycles after the loop closes
stopped_reference_in_trim      the reference stops for 0.5 us in the trim search, which runs again
                               from its preset when the reference returns
start_on_resume                the reference stops before the first start, and the start is sampled
                               on the edge where the watchdog flag clears in the reference domain:
                               trim search, band search, lock and 100 cycles locked at N = 22
start_first_cycle              start sampled on edge 3 after the release: ``coarse_bypass`` high
                               through reset and falling on edge 88, the preset holding band 15 and
                               trim 8 until edge 104, the trim search starting there and not before,
                               then band search, lock and 100 cycles locked at N = 16
============================== ===================================================================

The fault ``fifth_count`` (``tests/faults/fifth_count.patch``) swaps the
comparison of the fifth count, so the search keeps the band of the pair that
is farther from 32. The bench reports failures on it.

``yosys -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic"``
(Yosys 0.69) maps the logic to 899 generic cells, 174 of them flip-flops, and
infers no latch.

Results
-------

The logic bench was run by ``signoff sim signoff/pll.toml logic`` (Verilator
5.046, Icarus Verilog 13.0) with the model under ``model/``. The logic is
RTL and the analog blocks are the real-number model with the bench's
nominal parameters, so these are model figures.

============================== ========= ==================================================
figure                         value     note
============================== ========= ==================================================
reset_unknowns                 0         Icarus reset test
failures                       0         every check of every case
cases                          26        all passed
widest band start              5.9%      at N = 24, where the nearest band is 1.3% off
unreachable N                  27 counts band 15 at V_mid, ``cal_failed`` at the end of the
                                         search
CPU time                       101 s     build and run, of which 25 s simulate 217 us
============================== ========= ==================================================

With ``tests/faults/fifth_count.patch`` applied to a copy,
``sh tests/logic/run_bench.sh`` printed ``failures = 15``, in 15 of the 26
cases.

``bench/logic_cosim.sp`` runs the logic in ``d_cosim`` with an ideal 100 MHz
reference, a divided clock at the same rate 300 ps behind it, ``phase_ok``
held high, a reset until 52 ns, a write of N = 30 at 105 ns and a start with
override and band 12 sampled at 115 ns. Every output drives one
``sg13g2_buf_1`` loaded with 5 fF. It was run outside CI at tt on the logic of e7cd7dd (ngspice 45,
5 us of simulated time, 20.2 s of CPU time). Times are taken at vdd/2 on the
buffer outputs.

===================== ======= ==================================================
figure                value   note
===================== ======= ==================================================
bypass_fall_ns        925.3   edge 88 after ``rst_n`` rises at 52 ns
preset_release_ns     1885.3  after the trim search, which started on edge 104
pump_en_ns            1885.3  same edge as the preset release
lock_ns               3185.3  130 cycles after the loop closed
out_en_ns             3185.3  same edge as lock
clear_release_ns      3185.3  same edge as lock
p_bits                7       N = 30
band_code             12      override band
trim_code             8       every count 16, so the four codes tie and the
                              lowest is kept
reset_faults          0       preset, clear, coarse_bypass, out_en and pump_en
                              at 40 ns
measure_failures      0       every measure ran and the run reached 5 us
===================== ======= ==================================================
