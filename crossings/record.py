# LOGBIR crossing record

import csv
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/logbir_crossings.toml"
BENCHES = ("op", "startup", "range_step")
OUT = "build/signoff/crossings"
RECORD = ROOT / "crossings" / "record.md"

RUN_LINE = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def crossing_corners():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    if not corners:
        raise SystemExit(f"error: {CONFIG} has no corners")
    return corners


def simulate(names, cores):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(names), "--out", OUT, "-j", str(cores)]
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


def write(corners, runs, rows, values, status):
    lines = [
        "# LOGBIR crossing record",
        "",
        f"Written by `crossings/record.py` (`make crossings`) on {date.today().isoformat()}. Do not edit it by hand.",
        f"It ran `signoff sim {CONFIG} {' '.join(BENCHES)}` at every crossing below, on the netlists that",
        "signoff/logbir.toml names, with the core drawn and extracted where it has its layout key.",
        "Rows whose limits hold only at the typical corner are shown here for information.",
        f"signoff sim exited {status}, which is not zero when a row misses or a run fails.",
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

    lines += ["", "## Rows", "", "Each row's verdict over all the crossings, as signoff printed it.", ""]
    lines += [f"- {row}" for row in rows] or ["- no row was judged"]
    lines += ["", "## Values", "", "| Row | Where | Value | Unit |", "|---|---|---|---|"]
    lines += [f"| {value['row']} | {value['where']} | {value['value']} | {value['unit']} |" for value in values]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {RECORD.relative_to(ROOT)}", flush=True)


def main(arguments):
    cores = int(arguments[0]) if arguments else 4
    corners = crossing_corners()
    names = [corner["name"] for corner in corners]
    lines, status = simulate(names, cores)
    runs, rows = parse(lines, set(names))
    if not runs:
        raise SystemExit("error: signoff sim printed no bench line")
    table = ROOT / OUT / "spec" / "values.csv"
    if not table.is_file():
        raise SystemExit(f"error: {table} is missing")
    with open(table, newline="") as handle:
        values = list(csv.DictReader(handle))
    write(corners, runs, rows, values, status)
    failed = [run for run in runs if not isinstance(run[3], dict)]
    if failed:
        print(f"crossings: {len(failed)} runs gave no figures", flush=True)
    return 1 if failed or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
