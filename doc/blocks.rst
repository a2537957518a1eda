Blocks
======

Every analog block is one subcircuit in its own file under ``analog/``.
The supplies are ``vdd`` (1.2 V CMOS), ``vcc`` (2.5 V HBT) and ``vss``.
Bias pins named ``i_*`` receive a 20 uA copy of I_ref that the bias block
sources from vcc, so every receiving block sinks it through its own
diode-connected device (pin voltage between 0.2 V and vcc - 0.6 V).
CMOS control pins swing 0 to vdd and are driven by kit buffer cells.
CML pins swing 300 mV below vcc unless a block states otherwise.

Ports
-----

========== ==================================================================== =========================
block      ports, in order                                                       notes
========== ==================================================================== =========================
bias       vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump       vmid is 0.6 V, I_ref R flat
           i_tcc i_outbuf i_retime i_spare vdd vcc vss                           over temperature
refbuf     ref_in ref_out vdd vss                                                kit buffer cells
vi         vctrl vmid i_b trim0 trim1 trim2 trim3 iu vdd vcc vss                 iu sources I_u into the bank,
                                                                                 trim scales it
bandbank   iu b0 b1 b2 b3 tail1 tail2 tail3 tailr vdd vcc vss                    n0 = 10 units plus 1, 2, 4, 8
ring       tail1 tail2 tail3 tailr i_b osc_p osc_n vcc vss                       three cascoded ECL stages
div2       in_p in_n out_p out_n i_b vcc vss                                     CML divide by 2
div23      clk_p clk_n modin_p modin_n p out_p out_n modout_p modout_n i_b       one 2/3 cell, p is CMOS
           vdd vcc vss
lvlshift   in_p in_n out i_b vdd vcc vss                                         CML to CMOS, 100 MHz
pfd        ref div up upb dn dnb phase_ok vdd vss                                kit cells, RC reset delay,
                                                                                 checks after both edges
pump       up upb dn dnb pump_en vctrl i_b vdd vcc vss                           270 uA each way at tt
filter     vctrl cz vmid preset vdd vss                                          Rz, Cz, Cp, preset switches
tcc        vctrl cz vmid preset i_b vdd vcc vss                                  compensator current into cz
vmidbuf    vmid i_b vmid_buf vdd vcc vss                                         drives every preset switch
outbuf     osc_p osc_n gate_p gate_n clk_out_p clk_out_n i_b vcc vss             loaded by the tile buffer
retime     osc_p osc_n out_en clear gate_p gate_n i_b vdd vcc vss                falling-edge CML flop
========== ==================================================================== =========================

Bias start-up
-------------

The bias core is a beta multiplier with a Vbe/R current added, so it has a second state with no current.
A kick device pulls the core out of that state while the supplies ramp. A sense npn in the core carries a
copy of the core current into a PMOS diode, that current is mirrored into an NMOS diode (``done``), and a
copy of it grounds the kick device's gate against a weak pull-up. Once the core runs the kick device is
off (under 0.04 nA at every corner) and the sense npn stays out of saturation, which the bias bench
checks at -40, 27 and 125 C. The core reaches 2% of its final current within 300 ns of a supply ramp from
zero.

The pump's current comes from a bias output of 1.1 units, mirrored through an hv cascode wide enough to
keep the pump's input mirror saturated at slow, so Icp is about 1.1 times the first cut's 250 uA.

Pump at lock
------------

Row 2 is judged in the pump bench. Its locked part feeds the PFD from two reference buffers, one for the
reference and one in place of the divider's output stage, each driven through 50 Ohm with 50 ps edges,
so both PFD inputs see the same edge and load and the pump gets the PFD's own up, upb, dn and dnb. vctrl
is held by a source at five points from 0.35 to 0.85 V, and the static phase error is that source's net
charge over the second reference cycle, which takes in the filter and TCC, divided by Icp. A source with
a breakpoint every 20 ps over the measured cycle's pulses keeps the simulator's step on the PFD's edges.
The row draws ten mismatch samples at tt, and the project row static_phase_error_pump_slow draws ten at
slow. The pump's release after pump_en, its hold, the lone pulses and the dummy node's recovery are
measured in the compensator bench (``bench/compensator.sp``), which also gives the comparator's G,
offset, clip, lag and time constants. That bench has a bias block of its own, drives the pump from
buffered pulses and runs once a corner, without mismatch samples.

Drawn oscillator
----------------

The ring (``layout/ring.py``) and the band bank (``layout/bandbank.py``) are drawn from the kit's
npn13G2 cells and SG13_dev PCells, each by a script that writes ``build/gds/CELL.gds``. They are two
leaf cells. The band bank sits beside the ring, so the four tail wires and the ring's ``i_b`` leave
the ring at its bottom edge and enter the bank at its east edge.

.. image:: ring_layout.png

The ring is 94.4 by 94.0 um (8876 um2). The bias, replica and swing amplifier take the bottom row, and
the three stages are stacked above it, each mirrored about one vertical axis. Every stage-to-stage wire,
the wrap from the last stage to the first included, stays on its own side of that axis, so each
differential pair is an exact mirror and no wires cross. Each half stage's load capacitor lies over its
follower's emitter resistor. The extracted wire adds 15.4 to 15.8 fF to each stage output against its
354 fF capacitor, 6.1 fF to a follower output of stages 1 and 2 and 8.8 fF to those of stage 3, which
drive the wrap. vcc carries about 6.7 mA at the top band and vss about 1.5 mA. The kit rates Metal2 to
Metal5 at 2 mA per um at 105 C, so two 4 um Metal4 vcc spines (8 mA each), a 2.2 um Metal3 rail for
each stage (4.4 mA against 1.9 mA) and two 2 um vss spines are drawn. Ties sit at the axis and at the
outer edges of every row.

.. image:: bandbank_layout.png

The band bank is 8191 um2. Its units are two fingers of 10 by 1 um. Two stage rows hold twelve slots of
one unit for each stage, the fixed part and the weights 2, 4 and 8 spread along the row, with the stage
order rotated from slot to slot. The lower row is the upper one turned by 180 degrees, so every group of
one tail and one gate line has its centroid at the array's centre. The single b0 unit of each stage
cannot be split, and sits in the centre row between the two halves of the input diode (2.8 um off centre
for tail1 and tail3). The replica's quarter-size fingers lie in mirror pairs in the same row. Every row
ends in a dummy finger tied to vss, a ptap ring surrounds the array, and in each stage row every tail
track runs between two vss tracks, which keeps the three tails' extracted capacitance within 1.3% of
each other (97 to 99 fF). The tail trunks and exits are 2 um wide (4 mA against 1.6 mA).

Both cells pass the kit's DRC deck with no error and match their schematics in LVS (signoff/osc.toml).
Magic writes each MOS finger as a device of its own, which made the band bank's extraction 207 devices
against the schematic's 45 and the vco bench three times slower. ``layout/merge_fingers.py`` joins the
fingers of each device again (same nets, length and finger width, summed width and junction areas) and
keeps every extracted capacitor, and both configurations simulate that netlist (``make extracted``). At
tt the joined netlist reads band 15 at 0.85 V 1.1% higher than Magic's own (3.466 against 3.430 GHz
with the first-cut followers), because the transistor model partitions a multi-finger device's junction
edges differently; the DC currents of the band bank are the same to six digits.

The extraction slowed the ring more at band 15 than at band 0: the wire on the follower outputs adds to
the part of each stage delay that the tail current does not set. With the first-cut followers (160 uA)
the trim search at slow rose from 12 to 14 and band 0 at 0.35 V read 1.637 GHz against at most 1.6. The
followers now carry about 0.24 mA (emitter resistors 24 um long), and the trim search picks 8, 12 and 2
at tt, slow and fast again.
