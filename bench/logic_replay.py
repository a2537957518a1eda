"""Replay the logic's pins from a whole-loop run's VCD (full.vcd) through the RTL in Verilator, and print
the sequencer's state, the lock detector's windows and phase count, and the pins as the replay drives them.

    python3 bench/logic_replay.py build/loop_full/tt/full.vcd [FOLDER]
"""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
INPUTS = {"d_ref": "clk_ref", "d_div": "clk_div", "d_rst_n": "rst_n", "d_phase_ok": "phase_ok",
          "d_wr_en": "wr_en", "d_addr": "addr"} | {f"d_wdata{k}": f"wdata[{k}]" for k in range(8)}
OUTPUTS = ("d_pump_en", "d_lock", "d_out_en", "d_loss_of_lock", "d_cal_failed", "d_preset")


class ReplayError(ValueError):
    pass


def read_vcd(text):
    """(time in fs, signal, value) of every change after the definitions, scalar signals only."""
    codes, changes, now, body = {}, [], 0, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("$var"):
            parts = line.split()
            if len(parts) < 6 or parts[2] != "1":
                raise ReplayError(f"line {number}: not a one-bit variable: {line}")
            codes[parts[3]] = parts[4]
        elif line.startswith("$enddefinitions"):
            body = True
        elif not body or line.startswith("$"):
            continue
        elif line.startswith("#"):
            try:
                now = int(line[1:])
            except ValueError:
                raise ReplayError(f"line {number}: not a time: {line}") from None
        elif line[0] in "01xz" and line[1:] in codes:
            changes.append((now, codes[line[1:]], line[0]))
        else:
            raise ReplayError(f"line {number}: not a change of a known variable: {line}")
    if not body:
        raise ReplayError("no $enddefinitions")
    missing = [name for name in INPUTS if name not in codes.values()]
    if missing:
        raise ReplayError(f"the VCD has no {', '.join(missing)}")
    return changes


def stimulus(changes):
    """Verilog statements that drive the logic's inputs as the VCD changed them, in fs."""
    lines, last = [], 0
    for when, name, value in changes:
        if name not in INPUTS:
            continue
        if when > last:
            lines.append(f"#{when - last};")
            last = when
        lines.append(f"{INPUTS[name]} = 1'b{value if value in '01' else 'x'};")
    return "\n".join(lines) + "\n"


def main(arguments):
    if not arguments:
        raise SystemExit("usage: logic_replay.py full.vcd [FOLDER]")
    vcd = pathlib.Path(arguments[0])
    work = pathlib.Path(arguments[1]) if len(arguments) > 1 else vcd.parent / "replay"
    try:
        changes = read_vcd(vcd.read_text())
    except (OSError, ReplayError) as error:
        raise SystemExit(f"{vcd}: {error}") from None
    work.mkdir(parents=True, exist_ok=True)
    (work / "stimulus.svh").write_text(stimulus(changes))
    for when, name, value in changes:
        if name in OUTPUTS:
            print(f"{when / 1e6:.3f} ns ngspice {name} {value}")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1fs/1fs", "--top-module",
                            "logic_replay", "-Wno-fatal", f"-I{work}", "--build-jobs", "1", "-Mdir",
                            str(work / "obj"), *sources, str(ROOT / "bench" / "logic_replay.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SystemExit("the replay did not build:\n" + build.stdout[-2000:] + build.stderr[-2000:])
    run = subprocess.run([str(work / "obj" / "Vlogic_replay")])
    if run.returncode != 0:
        raise SystemExit("the replay stopped")


if __name__ == "__main__":
    main(sys.argv[1:])
