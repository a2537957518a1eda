Logic
=====

The control logic is synthesisable SystemVerilog under ``rtl/``, with
``pll_logic`` as its top. It runs from the 100 MHz reference, except for a
counter of divided-clock edges that runs from the divided clock (up to
250 MHz). Every output comes straight from a flip-flop, and each drives its
analog block through a kit buffer cell (``sg13g2_buf_1`` on vdd).

This first cut contains the register block, the acquisition sequencer and the
lock detector. The band search, the sequence that follows a write of N while
locked, the lock time-out and the reference watchdog are not built yet. Until
the band search exists, a start loads the band register into ``band`` whether
override is set or not.

Rules for the parts not built yet
---------------------------------

The following rules bind the band search, the frequency-change sequence and
the watchdog when they are built.

- Every accepted write of N after a start, in any state including
  ``cal_failed``, clears the flags and restarts the sequence from gate
  closing and preset. The logic bench writes N during the band search and
  during acquisition (for example N = 30, then N = 16 at 0.6 us).
- The watchdog flag, from the divided-clock domain, forces ``lock`` low and
  ``loss_of_lock`` high without the reference clock. The stopped-reference
  case checks both flags while the reference is still stopped, not only
  after it returns.
- The preset must hold long enough for the filter and TCC nodes to reach
  V_mid through its 3 kOhm source (about 150 ns for 51 pF), or V_mid gets a
  stiffer source, because the plan's 70 ns is too short for it.

Registers
---------

The register port is synchronous to the reference and write-only. A write
takes effect on the reference edge that samples ``wr_en`` high.

======= ========== ===== ==========================================================
address field      bits  meaning
======= ========== ===== ==========================================================
0       n          7:0   divide ratio N, even 16 to 30; any other value is refused,
                         N keeps its value and ``cal_failed`` is raised
1       start      0     starts acquisition, clears itself after one cycle
1       override   1     force the band and skip the search
1       band       7:4   band code for override
======= ========== ===== ==========================================================

After reset N is 16 and the band register is 8. The divider program is
``p = N/2 - 8``, so N = 30 gives ``p = 3'b111``.

Ports of pll_logic
------------------

============= ===== ====== ===========================================================
port          width dir    function
============= ===== ====== ===========================================================
clk_ref       1     in     reference clock, 100 MHz
clk_div       1     in     divided clock, clocks the edge counter only
rst_n         1     in     reset, asserted low
phase_ok      1     in     no PFD pulse 1 ns after the reference edge, sampled on
                           every reference edge
wr_en         1     in     register write strobe
addr          1     in     register address
wdata         8     in     register write data
band          4     out    band code to the band bank, also the band readback
p             3     out    divider program
preset        1     out    holds the filter and TCC nodes at V_mid
pump_en       1     out    enables the charge pump (loop closed)
out_en        1     out    opens the output gate through the retime flop
clear         1     out    holds the retime flop and the gate cleared
lock          1     out    lock flag
loss_of_lock  1     out    lock was lost, held until the next start
cal_failed    1     out    a write of N was refused, held until the next start
============= ===== ====== ===========================================================

Acquisition
-----------

After reset the gate is closed (``clear`` = 1, ``out_en`` = 0), the filter and
TCC nodes are preset to V_mid and the pump is off. A start closes the gate,
loads the band and presets for 7 reference cycles (70 ns). The preset is then
released and ``pump_en`` rises on the same edge, which closes the loop.

When the lock detector declares lock, ``lock`` and ``out_en`` rise and
``clear`` falls on the same edge. When lock is lost, ``lock`` and ``out_en``
fall and ``clear`` rises one cycle later, so the retime flop takes
``out_en`` = 0 on a falling oscillator edge before it is held. The loop stays
closed and lock can be declared again, while ``loss_of_lock`` stays set.

Lock detector
-------------

An 8-bit counter runs on the divided clock and is Gray coded at its register.
Two flip-flops carry it into the reference domain, so a snapshot is off by at
most one count. The detector runs while the loop is closed. It takes a
snapshot every 32 reference cycles and compares the count of divided edges
in each window with 32.

============================================== ==========================
condition                                      result
============================================== ==========================
count within 1 of 32 for four windows in a row lock, together with the
and ``phase_ok`` high for 64 cycles in a row   next row
count off by 2 or more in one window           loss of lock
``phase_ok`` low for 4 cycles in a row         loss of lock
============================================== ==========================

``phase_ok`` comes from a kit flip-flop clocked 1 ns after the reference
edge, so a single register samples it.

Resets
------

``rst_n`` is asserted asynchronously and released synchronously, through a
two-flop synchroniser in each clock domain. After reset ``band`` = 8,
``p`` = 0, ``preset`` = 1, ``clear`` = 1 and every other output is 0.

Co-simulation
-------------

The logic enters ngspice through the XSPICE model ``d_cosim`` and a shared
library built by Verilator. Verilator's ``vlnggen`` script reorders the ports
of the top module, so the wrapper ``pll_logic_cosim``
(``rtl/cosim/pll_logic_cosim.v``) has exactly one input vector and one output
vector. In the instance line of a deck the first node of each vector is its
most significant bit.

=== ============== === ==============
bit ``in[13:0]``   bit ``out[13:0]``
=== ============== === ==============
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

Results
-------

``bench/logic_cosim.sp`` runs the logic in ``d_cosim`` with an ideal 100 MHz
reference, a divided clock at the same rate 300 ps behind it, ``phase_ok``
held high, a reset until 52 ns, a write of N = 30 at 105 ns and a start with
override and band 12 at 115 ns. Every output drives one ``sg13g2_buf_1``
loaded with 5 fF. The figures below come from that run at tt (ngspice-45,
Verilator 5.046, 5 us of simulated time, 27 s of CPU time). Times are taken
at vdd/2 on the buffer outputs.

===================== ======= ==================================================
figure                value   note
===================== ======= ==================================================
preset_release_ns     195.3   preset held 70 ns after the start reached the
                              sequencer (80.3 ns after the write)
pump_en_ns            195.3   same edge as the preset release
lock_ns               1495.3  130 cycles after the loop closed
out_en_ns             1495.3  same edge as lock
clear_release_ns      1495.3  same edge as lock
p_bits                7       N = 30
band_code             12      override band
reset_faults          0       preset, clear, out_en and pump_en at 40 ns
measure_failures      0       every measure ran and the run reached 5 us
===================== ======= ==================================================

The same deck run at the slow corner (1.14 V, 125 C) and the fast corner
(1.26 V, -40 C) moved every time by less than 0.03 ns and gave the same codes.

``tests/logic/run_reset.sh`` runs the reset test in Icarus Verilog. It
asserts ``rst_n`` with both clocks stopped, runs the clocks, releases the
reset, and checks every output for unknown values and for its reset value at
each step. It prints ``reset_unknowns = 0``.

``yosys -p "read_slang rtl/*.sv; synth -top pll_logic"`` (Yosys 0.69)
reports 293 generic cells, 89 of them flip-flops, before mapping to the kit
library.
