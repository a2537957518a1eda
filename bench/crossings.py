#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.crossings import broken, format_value, judge, read_figures, read_log, read_rows  # noqa: E402

CONFIG = "bench/crossings.toml"
LIMITS = ["signoff/pll.limits.toml", "signoff/pll.toml"]

BENCH_ERROR = re.compile(r"^error:")
NGSPICE_ERROR = re.compile(r"\berror\b|timestep too small|interrupted", re.I)

# longest first, so that the two slots end together
ORDER = ["vco", "powerup", "pump", "preset", "pfd", "compensator"]


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def crossing_plan():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    return corners, benches


def run_folder(out, bench, corner):
    return out / "runs" / bench / corner


def bench_log(folder, bench, corner):
    return folder / "sim" / "spec" / bench / corner / "run.log"


def run_one(out, bench, corner):
    folder = run_folder(out, bench, corner)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # signoff refuses an output folder holding files it did not write, so it gets a folder of its own
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str((folder / "sim").relative_to(ROOT))]
    say(f"start {bench} at {corner}")
    started = time.monotonic()
    with open(folder / "signoff.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        # wait4 gives this run's own CPU time, ngspice included, while the other slot runs
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {"bench": bench, "corner": corner, "exit": process.returncode,
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(time.monotonic() - started, 1),
              "command": " ".join(command)}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    say(f"done  {bench} at {corner}: exit {record['exit']}, {record['cpu_s']} CPU s")
    return record


def run_all(out, pairs, jobs):
    queue = list(pairs)
    lock = threading.Lock()

    def slot():
        while True:
            with lock:
                if not queue:
                    return
                bench, corner = queue.pop(0)
            run_one(out, bench, corner)

    threads = [threading.Thread(target=slot) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def stop_cause(folder, bench, corner):
    """The bench's own first error message, else ngspice's, else the last line that signoff printed."""
    log = bench_log(folder, bench, corner)
    if log.is_file():
        lines = log.read_text(errors="replace").splitlines()
        for pattern in (BENCH_ERROR, NGSPICE_ERROR):
            for line in lines:
                if pattern.search(line.strip()):
                    return line.strip()
    signoff_log = folder / "signoff.log"
    if signoff_log.is_file():
        lines = [line.strip() for line in signoff_log.read_text(errors="replace").splitlines() if line.strip()]
        if lines:
            return lines[-1]
    return "no log"


def collect(out, pairs):
    runs, results = [], []
    for bench, corner in pairs:
        folder = run_folder(out, bench, corner)
        record_path = folder / "run.json"
        if not record_path.is_file():
            raise SystemExit(f"no record of {bench} at {corner} in {folder}; run without --no-run first")
        record = json.loads(record_path.read_text())
        rows = read_rows([ROOT / path for path in LIMITS], bench)
        try:
            figures = read_figures(read_log(bench_log(folder, bench, corner)))
        except FileNotFoundError:
            figures = {}
        judged = judge(rows, figures, corner)
        stopped = record["exit"] != 0 or not bench_log(folder, bench, corner).is_file()
        record["status"] = "stopped" if stopped else ("broken" if broken(judged) else "ran")
        record["cause"] = stop_cause(folder, bench, corner) if record["status"] != "ran" else ""
        runs.append(record)
        for result in judged:
            results.append({"bench": bench, "corner": corner, "void": stopped, **result})
    return runs, results


def status_text(result):
    # a figure that a stopped run still printed is shown, but the run voids it
    return (result["status"] + (" (stretch)" if result["stretch"] else "")
            + (", run stopped" if result["void"] else ""))


def write_tables(out, runs, results, stamp):
    with open(out / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "row", "figure", "value", "unit", "limit", "status"])
        for result in results:
            writer.writerow([result["bench"], result["corner"], result["row"], result["figure"],
                             format_value(result["value"]), result["unit"], result["limit"], status_text(result)])
    with open(out / "runs.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "exit", "cpu_s", "wall_s", "status", "cause"])
        for run in runs:
            writer.writerow([run["bench"], run["corner"], run["exit"], run["cpu_s"], run["wall_s"], run["status"],
                             run["cause"]])

    lines = [f"crossing runs: {stamp}", "",
             "| bench | corner | figure | value | limit | result |", "|---|---|---|---|---|---|"]
    for result in results:
        value = format_value(result["value"])
        unit = f" {result['unit']}" if result["unit"] and value else ""
        lines.append(f"| {result['bench']} | {result['corner']} | {result['figure']} | {value}{unit} | "
                     f"{result['limit']} | {status_text(result)} |")
    lines += ["", "| bench | corner | exit | CPU s | wall s | run | cause |", "|---|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run['bench']} | {run['corner']} | {run['exit']} | {run['cpu_s']} | {run['wall_s']} | "
                     f"{run['status']} | {run['cause']} |")
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    return text


def schematic_stamp():
    """The run's date and the last commit that changed a schematic or a deck."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    paths = ["analog", *(f"bench/{name}.sp" for name in ORDER)]
    commit = git("log", "-1", "--format=%h", "--", *paths) or "unknown"
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--", *paths) else ""
    return f"make crossings, {datetime.date.today().isoformat()}, schematic at commit {commit}{dirty}"


def main():
    corners, benches = crossing_plan()
    parser = argparse.ArgumentParser(description="block benches at the crossing corners, outside CI")
    parser.add_argument("--bench", action="append", choices=benches)
    parser.add_argument("--corner", action="append", choices=corners)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--no-run", action="store_true", help="judge the logs of the last run again")
    args = parser.parse_args()

    chosen = [bench for bench in ORDER if bench in (args.bench or benches)]
    chosen += [bench for bench in (args.bench or benches) if bench not in chosen]
    pairs = [(bench, corner) for bench in chosen for corner in (args.corner or corners)]
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    stamp_path = out / "stamp.txt"
    if not args.no_run:
        stamp_path.write_text(schematic_stamp() + "\n")
        run_all(out, pairs, max(1, min(args.jobs, 2)))
    stamp = stamp_path.read_text().strip() if stamp_path.is_file() else "unknown run"

    runs, results = collect(out, pairs)
    print()
    print(write_tables(out, runs, results, stamp))

    misses = [result for result in results if result["status"] == "miss"]
    for result in misses:
        print(f"MISS {result['bench']} at {result['corner']}: {result['figure']} = "
              f"{format_value(result['value'])} {result['unit']}, limit {result['limit']}"
              + (" (stretch)" if result["stretch"] else "") + (", from a stopped run" if result["void"] else ""))
    failed = [run for run in runs if run["status"] != "ran"]
    for run in failed:
        print(f"STOPPED {run['bench']} at {run['corner']}: {run['status']}, {run['cause']}")
    for result in broken(results):
        print(f"NO FIGURE {result['bench']} at {result['corner']}: {result['figure']} {result['status']}")
    print(f"{len(runs)} runs, {len(failed)} stopped or broken, {len(misses)} misses; tables in {out}")
    return 1 if failed or broken(results) else 0


if __name__ == "__main__":
    sys.exit(main())
