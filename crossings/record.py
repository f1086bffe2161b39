# LOGBIR crossing record

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/logbir_crossings.toml"
BENCHES = ("op", "startup", "range_step", "loop", "psrr")
OUT = "build/signoff/crossings"
RECORD = ROOT / "crossings" / "record.md"
PARTIAL_RECORD = ROOT / OUT / "record.md"

# Loads at which the loop bench must have run, as the stability row names them
LOOP_LOADS = ("1p", "5p")

RUN_LINE = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def crossing_corners():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    if not corners:
        raise SystemExit(f"error: {CONFIG} has no corners")
    return corners


def command_for(names, cores):
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(names), "--out", OUT, "-j", str(cores)]


def simulate(names, cores):
    command = command_for(names, cores)
    print("crossings: " + " ".join(command), flush=True)
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    print(f"crossings: signoff sim exited {process.returncode}", flush=True)
    return lines, process.returncode


def parse(lines, names):
    # Split each bench line into its figures, and keep a line without figures as its message
    runs, rows = [], []
    for line in lines:
        if line.startswith("row "):
            rows.append(line[4:])
            continue
        match = RUN_LINE.match(line)
        if not match or match.group(1) not in BENCHES or match.group(2) not in names:
            continue
        bench, corner, params, rest = match.groups()
        figures = {}
        for part in rest.split(", "):
            found = FIGURE.match(part.strip())
            if found is None:
                figures = None
                break
            figures[found.group(1)] = found.group(2)
        runs.append((bench, corner, params.strip(), figures if figures is not None else rest))
    return runs, rows


def missing_runs(runs, names):
    # List each crossing that lacks a bench's line, or the loop at one of its loads
    missing = []
    for name in names:
        for bench in BENCHES:
            ours = [params for run_bench, corner, params, _ in runs if run_bench == bench and corner == name]
            if not ours:
                missing.append(f"{bench} at {name}")
            elif bench == "loop":
                loads = {part.split("=", 1)[1] for params in ours for part in params.split() if part.startswith("cload=")}
                missing += [f"loop at {name} with cload={load}" for load in LOOP_LOADS if load not in loads]
    return missing


def write(path, corners, runs, rows, values, status, partial, missing):
    lines = [
        "# LOGBIR crossing record",
        "",
        f"Written by `crossings/record.py` (`make crossings`) on {date.today().isoformat()}. Do not edit it by hand.",
        f"It ran `signoff sim {CONFIG} {' '.join(BENCHES)}` at every crossing below, on the netlists that",
        "signoff/logbir.toml names, with the core drawn and extracted where it has its layout key.",
        "Each bench runs at every parameter its rows name, so `loop` runs at both loads (cload) in both ranges.",
        "Rows whose limits hold only at the typical corner are shown here for information.",
        f"signoff sim exited {status}, which is not zero when a row misses or a run fails.",
    ]
    if partial:
        lines.append("This run took only the crossings below, so it is a partial record and not the crossing record.")
    lines += [
        "",
        "## Crossings",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = corner.get("res", "nominal")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")

    for bench in BENCHES:
        lines += ["", f"## {bench}", ""]
        ours = [run for run in runs if run[0] == bench]
        if not ours:
            lines.append("No run of this bench printed a line.")
            continue
        names = []
        for _, _, _, figures in ours:
            if isinstance(figures, dict):
                names += [name for name in figures if name not in names]
        lines.append("| Crossing | Parameters | " + " | ".join(names) + " |")
        lines.append("|---|---|" + "---|" * len(names))
        for _, corner, params, figures in ours:
            if isinstance(figures, dict):
                cells = [figures.get(name, "") for name in names]
            else:
                cells = [f"failed: {figures}"] + [""] * (len(names) - 1)
            lines.append(f"| {corner} | {params} | " + " | ".join(cells) + " |")

    if missing:
        lines += ["", "## Missing runs", "", "signoff sim printed no line for these, so they count as failed.", ""]
        lines += [f"- {item}" for item in missing]

    lines += ["", "## Rows", "", "Each row's verdict over all the crossings, as signoff printed it.", ""]
    lines += [f"- {row}" for row in rows] or ["- no row was judged"]
    lines += ["", "## Values", "", "| Row | Where | Value | Unit |", "|---|---|---|---|"]
    lines += [f"| {value['row']} | {value['where']} | {value['value']} | {value['unit']} |" for value in values]
    path.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {path.relative_to(ROOT)}", flush=True)


def main(arguments):
    parser = argparse.ArgumentParser(description="Run the crossings outside CI and write their record.")
    parser.add_argument("cores", nargs="?", type=int, default=4, help="cores for signoff sim (default 4)")
    parser.add_argument("--crossings", help="only these crossings, with commas between them; the partial "
                        f"record goes to {PARTIAL_RECORD.relative_to(ROOT)} and crossings/record.md is left alone")
    parser.add_argument("--dry-run", action="store_true", help="print the signoff command and run nothing")
    options = parser.parse_args(arguments)
    if options.cores < 1:
        raise SystemExit(f"error: {options.cores} cores")
    corners = crossing_corners()
    partial = options.crossings is not None
    if partial:
        chosen = [name for name in options.crossings.split(",") if name]
        known = {corner["name"] for corner in corners}
        unknown = [name for name in chosen if name not in known]
        if not chosen or unknown:
            raise SystemExit(f"error: {', '.join(unknown) or 'no crossing'} is not a crossing of {CONFIG} "
                             f"({', '.join(sorted(known))})")
        corners = [corner for corner in corners if corner["name"] in chosen]
    names = [corner["name"] for corner in corners]
    record = PARTIAL_RECORD if partial else RECORD
    if options.dry_run:
        print("crossings: would run " + " ".join(command_for(names, options.cores)), flush=True)
        print(f"crossings: would write {record.relative_to(ROOT)}", flush=True)
        return 0
    lines, status = simulate(names, options.cores)
    runs, rows = parse(lines, set(names))
    if not runs:
        raise SystemExit("error: signoff sim printed no bench line")
    table = ROOT / OUT / "spec" / "values.csv"
    if not table.is_file():
        raise SystemExit(f"error: {table} is missing")
    with open(table, newline="") as handle:
        values = list(csv.DictReader(handle))
    missing = missing_runs(runs, names)
    write(record, corners, runs, rows, values, status, partial, missing)
    failed = [run for run in runs if not isinstance(run[3], dict)]
    if failed:
        print(f"crossings: {len(failed)} runs gave no figures", flush=True)
    for item in missing:
        print(f"crossings: no line for {item}", flush=True)
    return 1 if failed or missing or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
