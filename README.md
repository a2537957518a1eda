# durabletileclock

durabletileclock is an integer-N charge-pump PLL for IHP SG13G2 that clocks one accelerator tile at 1.6 to
3.0 GHz in 200 MHz steps from a 100 MHz reference. The oscillator is a three-stage HBT ECL ring whose tail
current comes from a V-to-I converter and a 4-bit switched-tail band bank. The feedback divider is a CML
divide-by-2 followed by a modular chain of three CML 2/3 cells and a level shift to CMOS. The loop filter
holds equal 20 pF capacitors for Cz and Cp, and a time-constant comparator (TCC) drives a compensator
current into Cz that gives the damping of a much larger Cz. The control logic is synthesisable
SystemVerilog clocked by the reference, and runs inside the ngspice loop through Verilator and d_cosim.

```
 ref -> refbuf -+---------------------> PFD -> pump --+-- vctrl --> V-to-I -> band bank -> ECL ring --+--> outbuf --> clk_out_p/n
                |                        ^            |                          ^ band[3:0]         |        ^
                |                        |          filter <-- compensator <-- TCC (fast, slow RC)   |   retime flop <-- out_en, clear
                |                        |                                                           |
                |                        +-- level shift <-- 2/3 x 3 <-- /2 <------------------------+
                |                                              ^ p[2:0]
                +-> logic (100 MHz): registers, preset and release, lock detector -> band, p, preset, pump_en, out_en, clear, flags
```

## Results

Every row of the specification, with its limit and the figure of the named run. All figures come from
the schematic (transistors with junction areas and estimated wire loads); nothing is extracted yet and
the model is not built. Run names: `loop` is the closed-loop transistor deck (`python3 bench/loop.py loop`,
the bench `loop` of signoff/pll.toml); `vco`, `pump` and `powerup` are the decks of the same name under
bench/, run by `signoff sim signoff/pll.toml BENCH --corner CORNER`.

| row | limit | figure | corner | from | run | status |
|---|---|---|---|---|---|---|
| 1. range, band 0 at 0.35 V | at most 1.6 GHz | 1.323 / 1.038 / 1.747 GHz | tt / slow / fast | schematic | vco | met at tt and slow, missed at fast (pending) |
| 1. range, band 15 at 0.85 V | at least 3.0 GHz | 3.356 / 2.565 / 4.514 GHz | tt / slow / fast | schematic | vco | met at tt and fast, missed at slow (pending) |
| 1. band overlap | at least 10% | 16.1 / 11.9 / 19.4% | tt / slow / fast | schematic | vco | met |
| 2. static phase error, pump bench | at most 100 ps | 48.8 ps, worst of 10 mismatch samples | tt | schematic | pump | met |
| 2. static phase error, closed loop | at most 100 ps | 42.8 ps | tt | schematic | loop | met at tt; slow and fast not built (pending) |
| 3. reference spur | at most -32 dBc | -61.3 dBc (ring output) | tt | schematic | loop | met at tt; slow and fast not built (pending) |
| 4. bandwidth, every N | 2.5 to 6 MHz | not built | every | model | model | pending |
| 4. peaking, every N | at most 1.5 dB | not built | every | model | model | pending |
| 5. jitter, 10 kHz to 50 MHz | at most 7 ps rms | not built | slow | model | model | pending |
| 6. settling after any change of N | at most 5 us | not built | every | model | model | pending |
| 7. power at 3.0 GHz | at most 45 mW | 35.0 mW | tt | schematic | loop | met |
| lock on transistors, typical | locked | 1 (settled 852 ns after the release) | tt | schematic | loop | met |
| lock on transistors, every corner | locked | not built at slow and fast | slow, fast | schematic | loop | pending |
| model against transistors | within 20% | not built | every | model | loop | pending |
| HBT Vce, ring and band bank | at most 1.6 V | 1.08 / 1.00 / 1.12 V | tt / slow / fast | schematic | vco | met |
| HBT Vce, loop | at most 1.6 V | 1.165 V (npn13G2v 1.734 V, rated 2.5 V) | tt | schematic | loop | met at tt; slow and fast not built (pending) |
| logic reset test in Icarus | 0 unknown outputs | 0 | none | logic | logic | met |
| logic bench and flow | 0 failures, 6 cases, 0 violations, slack at least 0 | not built | none | logic | logic, flow | pending |
| own row: no output edge before the clear is released | 0 edges | 0 | tt | schematic | powerup | met |
| stretch: spur | at most -36 dBc | -61.3 dBc (ring output) | tt | schematic | loop | printed only |
| stretch: jitter | at most 5 ps rms | not built | slow | model | model | printed only |

The open items, each with its reason, are listed in `signoff/pending`, which CI prints.

## Closed-loop run

The loop bench runs the whole transistor deck at tt with N = 30: every analog block of `analog/`, the
divider chain and `analog/pll.sp` around them, the logic through d_cosim with each of its outputs driving a
kit buffer, the reference through 50 Ohm with 50 ps edges, and the tile's clock buffer as the output load.
The logic is reset, N = 30 is written, and a start with override forces band 15, the band nearest
3.0 GHz at V_mid. The filter and TCC nodes start at 0.6 V and the logic holds them at V_mid for 7
reference cycles. A first run of 170 ns with the pump off times the deck and gives the divided-clock
edges and the HBT voltages. The main run repeats it with one change: the reference edge that releases
the loop is moved to 1 ns after the divided edge, so the loop closes on a 1 ns phase error (divided
clock leading). The main run lasts 1.25 us after the release, with a 10 ps maximum step, and ends
before the logic's own lock declaration; the logic's lock flag and the gate opening are judged in the
power-up bench and, later, in the model. Locked means the PFD's phase error stays within 50 ps of its
final value, with no cycle slip, over the last 20 reference cycles.

The loop figures in the table come from the loop bench of the whole `.ci/run` made on a clean clone
at tt (ngspice 45, 8 cores), whose main run lasted 0.1 us longer than the bench's present 1.25 us and
stopped at 1.458 us, 6 ns after the logic opened the gate (see doc/failures.rst). They were computed by
`bench/loop.py`'s own judgement on that run's data up to 1.401 us, the stop time of the present bench,
where the two decks are the same. In that run the pre-run cost 2.2 CPU s per simulated ns, and the main
run about 2.5 CPU s per ns. The spur is taken at the ring output, because the output gate is still
closed when the run ends.

![lock transient](doc/lock_transient.png)

`doc/lock_transient.png` is made by `measure/plot.py` (`python3 -m measure plot`) from the loop run's
raw file. `doc/vco_tuning.png` is made by `bench/vco_plot.py` from the table that `bench/vco.sp` writes.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` describes it).
It is not part of this repository. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything which failed stands in `signoff/pending`, which is the one list of unmet figures and of
rows, cells and faults not built yet.

## Use

Set-up needs the IHP SG13G2 PDK at `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its code models,
Verilator, Icarus Verilog, Yosys, and Python 3 with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make loop` | builds the logic and runs the closed loop at tt, every analog block as transistors |
| `make test` | builds the logic, runs the measurement tests, runs `signoff run signoff/pll.toml` whole and prints `signoff/pending`; `.ci/run` calls it |

`make vco`, `make pump` and `make powerup` run one bench at tt. `python3 bench/loop.py loop --plot
doc/lock_transient.png` runs the loop outside signoff, in `build/loop/tt`, with the typical corner's models.

## Layout

| folder | contents |
|---|---|
| analog/ | one subcircuit a file; `divchain.sp` and `pll.sp` are the levels above the leaf blocks |
| bench/ | ngspice decks, the loop script and the tuning-curve plot script |
| rtl/ | the control logic and its d_cosim wrapper |
| measure/ | edge, phase, lock, spur, power and HBT measurements on ngspice raw files |
| tests/ | tests of the measurements and the logic's reset test; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | blocks and ports, loop values, logic, design review, design failures, plots |
| signoff/ | the configuration, the locked limits (an equal copy of the project's locked file) and the pending list |
