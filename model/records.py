# LOGBIR long records from the model

import csv
import math
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from measure import FIGURE_LINE, MeasureError  # noqa: E402

CONFIG = "signoff/logbir.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
OUT = Path("build") / "records"
MODEL_OUT = OUT / "model"
MISMATCH_OUT = OUT / "mismatch"
RECORD = ROOT / "model" / "record.md"
PLOT = ROOT / "model" / "record_codes.png"
MODEL = ROOT / "model" / "logbir_model.sv"
BENCH = ROOT / "model" / "logbir_records_tb.sv"
PARAMETERS = "model_parameters.txt"
JOBS = 3

RANGES = {0: ("ambient", 40.0, 0.0, 85.0), 1: ("cooled", -20.0, -40.0, 0.0)}
HALF_WINDOW = 2.0
CODES = 32

# Draw the same 1,000 dies at every corner from one fixed seed
DIES = 1000
SEED = 20261224

# Move each offset by 1 mV to take the model's sensitivities at tt
SENSITIVITY_STEP = 1e-3

# Limits of the specification and the project's design rows, in uV/K and mV
SLOPE_LIMIT = 60.0
BOX_LIMIT = 4.0
BOX_DESIGN = 3.5

# Rows whose samples set the sigmas
SLOPE_ROW = "slope_mismatch"
SLOPE_BENCH = "slope_mismatch"
SPREAD_ROW = "spread"
SPREAD_BENCH = "mismatch"
SAMPLES = 40

SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
STATISTIC_AGREEMENT = 1e-6


# Simulations

def signoff_sim(benches, corners, folder):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(JOBS), "--out", str(folder)]
    print("records: " + " ".join(command), flush=True)
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(f"  {line}", end="", flush=True)
            lines.append(line.rstrip("\n"))
    print(f"records: signoff sim exited {process.returncode}", flush=True)
    return {"command": " ".join(command), "status": process.returncode, "lines": lines}


def parameter_file(corner):
    return ROOT / MODEL_OUT / "spec" / "model" / corner / PARAMETERS


# Parse each sample's figure

def sample_figures(folder, figure, log, samples=SAMPLES):
    # Read one figure from each sample's run folder (CORNER..._sample_N), refusing a gap, a repeat
    # or a log without the figure, because signoff's values.csv holds only the row's statistic
    folder = Path(folder)
    figures = {}
    for run in sorted(folder.glob("*_sample_*")):
        match = SAMPLE_FOLDER.search(run.name)
        if match is None or not run.is_dir():
            continue
        number = int(match.group(1))
        path = run / log
        if not path.is_file():
            raise MeasureError(f"{path}: file missing")
        found = [line for line in path.read_text().splitlines()
                 if (line_match := FIGURE_LINE.match(line)) and line_match.group(1) == figure]
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines give {figure}, expected 1")
        try:
            value = float(FIGURE_LINE.match(found[0]).group(2))
        except ValueError:
            raise MeasureError(f"{path}: {figure} has no number ({found[0]!r})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {figure} is {value}")
        figures[number] = value
    if sorted(figures) != list(range(1, samples + 1)):
        raise MeasureError(f"{folder}: samples {sorted(figures)} give {figure}, expected 1 to {samples}")
    return np.array([figures[number] for number in sorted(figures)])


def row_statistic(path, row):
    # Read the statistic that signoff wrote for a sampled row
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    with open(path, newline="") as handle:
        found = [entry for entry in csv.DictReader(handle) if entry.get("row") == row]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} entries for row {row}, expected 1")
    try:
        return float(found[0]["value"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: row {row} has no number") from None


# Calibrate the offsets

def sigma(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("sigma: fewer than two values")
    return float(np.std(values, ddof=1))


def offset_covariance(slopes, vrefs, slope_per_pair, vref_per_pair):
    # Return the covariance of (pair_offset, output_offset) that gives the model the samples'
    # covariance of slope and Vref. The model's slope is a p and its Vref b p + o, so the map is
    # [[a, 0], [b, 1]], which any sample covariance inverts to a valid one.
    if slope_per_pair == 0 or not math.isfinite(slope_per_pair) or not math.isfinite(vref_per_pair):
        raise MeasureError(f"the model's slope moves by {slope_per_pair} per volt of pair offset")
    slopes = np.asarray(slopes, dtype=float)
    vrefs = np.asarray(vrefs, dtype=float)
    if slopes.shape != vrefs.shape or len(slopes) < 3:
        raise MeasureError("covariance: the slope and Vref samples differ in number or are fewer than three")
    measured = np.cov(np.vstack([slopes, vrefs]), ddof=1)
    inverse = np.linalg.inv(np.array([[slope_per_pair, 0.0], [vref_per_pair, 1.0]]))
    return inverse @ measured @ inverse.T


def square_root(covariance):
    # Symmetric square root, which also serves a covariance of fully correlated offsets
    values, vectors = np.linalg.eigh(covariance)
    if values.min() < -1e-12 * max(values.max(), 1e-30):
        raise MeasureError(f"covariance has a negative eigenvalue {values.min():.3g}")
    return vectors @ np.diag(np.sqrt(np.clip(values, 0.0, None))) @ vectors.T


def draw_dies(count=DIES, seed=SEED):
    return np.random.default_rng(seed).standard_normal((2, count))


# Records bench

def compile_bench(folder):
    image = folder / "records.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(BENCH)], folder / "iverilog.log")
    return image


def run_tool(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on the PATH") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def bench_command(image, parameters, mode, output, dies=None):
    command = ["vvp", "-n", str(image), f"+logbir_parameters={parameters}", f"+records_mode={mode}",
               f"+records_output={output}"]
    if dies is not None:
        command.append(f"+records_dies={dies}")
    return command


def run_parallel(jobs):
    # Run (name, command, log) jobs, at most JOBS at once, and return the names that failed
    failed, running, waiting = {}, [], list(jobs)
    while waiting or running:
        while waiting and len(running) < JOBS:
            name, command, log = waiting.pop(0)
            print(f"records: {name}", flush=True)
            handle = open(log, "w")
            running.append((name, subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT), handle, log))
        name, process, handle, log = running.pop(0)
        process.wait()
        handle.close()
        if process.returncode != 0:
            failed[name] = f"exit {process.returncode}, see {log}"
            print(f"records: {name} failed ({failed[name]})", flush=True)
    return failed


def write_dies(path, pair, output):
    Path(path).write_text("".join(f"{p:.9e} {o:.9e}\n" for p, o in zip(pair, output)))


def read_bench(path):
    # Read the records bench's lines and refuse a file that did not finish
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "done":
        raise MeasureError(f"{path}: no closing 'done', so the records bench did not finish")
    result = {"vref": [], "nominal": [], "untrimmed": [], "trimmed": [], "dies": None, "corner_vdd": None}
    shapes = {"vref": (int, int, float, float), "nominal": (int, int), "untrimmed": (int, float, float),
              "trimmed": (int, int, int, float, float, float), "dies": (int,), "corner_vdd": (float,)}
    for number, line in enumerate(lines[:-1], start=1):
        words = line.split()
        kind = words[0] if words else ""
        if kind not in shapes or len(words) != len(shapes[kind]) + 1:
            raise MeasureError(f"{path.name}: line {number} is not understood ({line!r})")
        try:
            values = tuple(cast(word) for cast, word in zip(shapes[kind], words[1:]))
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is not numeric ({line!r})") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: line {number} is not finite ({line!r})")
        if kind in ("dies", "corner_vdd"):
            result[kind] = values[0]
        else:
            result[kind].append(values)
    if result["corner_vdd"] is None:
        raise MeasureError(f"{path.name}: no corner_vdd line")
    return result


def die_table(bench, count):
    # Arrange a dies run by die and range, refusing a missing or repeated die
    if bench["dies"] != count:
        raise MeasureError(f"the records bench trimmed {bench['dies']} dies, expected {count}")
    untrimmed = np.full((count, 2), np.nan)
    trimmed = {key: np.full((count, 2), np.nan) for key in ("code", "landing", "slope", "box")}
    for die, slope, vref in bench["untrimmed"]:
        untrimmed[die] = (slope, vref)
    for die, range_index, code, landing, slope, box in bench["trimmed"]:
        if not np.isnan(trimmed["code"][die, range_index]):
            raise MeasureError(f"die {die} range {range_index} appears twice")
        for key, value in zip(("code", "landing", "slope", "box"), (code, landing, slope, box)):
            trimmed[key][die, range_index] = value
    if np.isnan(untrimmed).any() or any(np.isnan(value).any() for value in trimmed.values()):
        raise MeasureError("the records bench left some dies without figures")
    return untrimmed, trimmed


def code_table(bench):
    # Arrange a codes run as {(range, code): (temperatures, vref)} in rising temperature
    curves = {}
    for range_index, code, celsius, value in bench["vref"]:
        curves.setdefault((range_index, code), []).append((celsius, value))
    expected = {(range_index, code) for range_index in RANGES for code in range(CODES)}
    if set(curves) != expected:
        raise MeasureError(f"the codes run holds {len(curves)} curves, expected {len(expected)}")
    table = {}
    for key, points in curves.items():
        points = np.array(sorted(points))
        name, centre, low, high = RANGES[key[0]]
        if points[0, 0] > low or points[-1, 0] < high:
            raise MeasureError(f"the {name} curve at code {key[1]} does not cover {low:g} to {high:g} C")
        table[key] = (points[:, 0], points[:, 1])
    return table


def nominal_codes(bench):
    # Return the trimmed code of the die without mismatch in each range
    codes = dict(bench["nominal"])
    if sorted(codes) != sorted(RANGES) or len(bench["nominal"]) != len(RANGES):
        raise MeasureError(f"the codes run gives {len(bench['nominal'])} trimmed codes, expected one a range")
    return codes


def centre_figures(temperature, vref, range_index):
    name, centre, low, high = RANGES[range_index]
    value = float(np.interp(centre, temperature, vref))
    slope = float((np.interp(centre + HALF_WINDOW, temperature, vref)
                   - np.interp(centre - HALF_WINDOW, temperature, vref)) / (2 * HALF_WINDOW))
    return value, slope, float(np.max(vref) - np.min(vref))


# Figures of the dies

def summary(code, slope, box):
    # Shares within the limits, the worst dies and the spread of codes of one corner and range
    code = np.asarray(code, dtype=int)
    slope = np.abs(np.asarray(slope, dtype=float)) * 1e6
    box = np.asarray(box, dtype=float) * 1e3
    count = len(code)
    if count == 0:
        raise MeasureError("summary: no dies")
    meets = (slope <= SLOPE_LIMIT) & (box <= BOX_LIMIT)
    return {
        "dies": count,
        "slope_share": float(np.mean(slope <= SLOPE_LIMIT)),
        "box_share": float(np.mean(box <= BOX_LIMIT)),
        "design_share": float(np.mean(box <= BOX_DESIGN)),
        "both_share": float(np.mean(meets)),
        "worst_slope_die": int(np.argmax(slope)),
        "worst_slope": float(np.max(slope)),
        "worst_box_die": int(np.argmax(box)),
        "worst_box": float(np.max(box)),
        "median_slope": float(np.median(slope)),
        "median_box": float(np.median(box)),
        "code_low": int(code.min()),
        "code_high": int(code.max()),
        "code_median": float(np.median(code)),
        "code_ends": int(np.sum((code == 0) | (code == CODES - 1))),
        "codes": {int(value): int(np.sum(code == value)) for value in np.unique(code)},
    }


def percent(share):
    return f"{100 * share:.1f}"


# Record

def write_record(context):
    lines = [
        "# LOGBIR long records from the model",
        "",
        f"Written by `model/records.py` (`make records`) on {context['date']} at commit {context['commit']}. "
        "Do not edit it by hand.",
        ("It analysed the simulation folders that an earlier `make records` left under build/records, "
         "without simulating again." if context["reused"] else "Every figure below comes from that one run."),
        "",
        "## Commands",
        "",
        "The run made these simulations, each on the netlists that signoff/logbir.toml names, with the core drawn and extracted.",
        "",
        "| Command | Exit |",
        "|---|---|",
    ]
    for run in context["runs"]:
        lines.append(f"| `{run['command']}` | {run['status']} |")
    lines += ["", "It then compiled the model with its records bench in Icarus Verilog "
              "(`iverilog -g2012 model/logbir_model.sv model/logbir_records_tb.sv`) and ran it with `vvp` "
              "once for every code and once for the dies, at each corner that has a parameter file."]

    lines += ["", "## Parameter files", "",
              "The model bench printed its largest difference from the transistors and the codes that its own trim "
              "procedure chose without mismatch. The records bench's codes come from the same parameter file, "
              "and the two should agree.", "",
              "| Corner | Model bench | Model against transistors (mV) | Codes, model bench (cooled, ambient) "
              "| Codes, records bench (cooled, ambient) | Parameter file |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        state = context["model"][corner]
        nominal = context["nominal"].get(corner)
        ours = f"{nominal[1]}, {nominal[0]}" if nominal else "not run"
        theirs = f"{state.get('code_cooled', '')}, {state.get('code_ambient', '')}"
        lines.append(f"| {corner} | {state['verdict']} | {state.get('error_mv', '')} | {theirs} | {ours} | {state['file']} |")

    lines += ["", "## Mismatch", ""]
    if "calibration" in context:
        c = context["calibration"]
        lines += [
            f"signoff keeps only each sampled row's statistic in `spec/values.csv`. Each sample's own figure is in "
            f"its run folder, `spec/{SLOPE_BENCH}/tt_sample_N/command.log` (slope_uvk) and "
            f"`spec/{SPREAD_BENCH}/tt_temp_-40_vdd_1.62_sample_N/post.log` (vref) under {MISMATCH_OUT}. "
            f"The sigmas below are sample sigmas of those {SAMPLES} figures, and each equals the statistic of its row "
            f"(`{SLOPE_ROW}`, `{SPREAD_ROW}`) in `spec/values.csv` to a part in a million.",
            "",
            "Sample N of both benches runs with ngspice seed N, so each pair of figures comes from one draw of the "
            "devices, and the samples also give the correlation of the slope with Vref. In the model the slope moves "
            "only with pair_offset (by a per volt) and Vref moves with both (by b per volt of pair_offset and 1 per "
            "volt of output_offset). The run takes a and b from the model at tt as central differences of "
            f"{SENSITIVITY_STEP * 1e3:g} mV, and maps the samples' covariance of slope and Vref back through "
            "[[a, 0], [b, 1]] to the covariance of the two offsets. The dies then carry the measured slope sigma, "
            "Vref sigma/mean and correlation at tt. Independent offsets cannot do this here, because a pair offset "
            f"that gives the slope sigma alone moves Vref by {c['pair_alone'] * 1e3:.3f} mV rms, more than the "
            f"{c['spread'] * c['model_vref'] * 1e3:.3f} mV rms measured, so the output offset leans against it.",
            "",
            f"| Figure | Transistors | Model, {DIES:,} dies | Unit |",
            "|---|---|---|---|",
            f"| untrimmed ambient-centre slope sigma, code 16 | {c['slope_sigma'] * 1e6:.3f} | {c['model_slope_sigma'] * 1e6:.3f} | uV/K |",
            f"| untrimmed Vref sigma/mean at -40 C, 1.62 V, cooled, code 16 | {c['spread']:.6f} | {c['model_spread']:.6f} | |",
            f"| mean Vref there | {c['vref_mean']:.6f} | {c['model_vref_mean']:.6f} | V |",
            f"| correlation of slope and Vref | {c['correlation']:+.3f} | {c['model_correlation']:+.3f} | |",
            "",
            "| Model sensitivity or sigma | Value | Unit |",
            "|---|---|---|",
            f"| a, slope per pair offset | {c['slope_per_pair'] * 1e3:.4f} | uV/K per mV |",
            f"| b, Vref per pair offset | {c['vref_per_pair']:.4f} | mV per mV |",
            f"| sigma of pair_offset | {c['pair_sigma'] * 1e3:.4f} | mV |",
            f"| sigma of output_offset | {c['output_sigma'] * 1e3:.4f} | mV |",
            f"| correlation of the two offsets | {c['offset_correlation']:+.3f} | |",
            "",
            f"The dies are drawn with numpy's default generator from seed {SEED}, the same {DIES:,} dies at every corner.",
        ]
    else:
        lines.append(f"Not calibrated: {context['calibration_error']}")

    lines += ["", "## Trimmed dies", "",
              "Each die is trimmed by the trim procedure of the model bench at the corner's supply: an MSB-first search on "
              "the chord slope over the centre plus and minus 2 C, less a target of 0 uV/K (cooled) or +18 uV/K "
              "(ambient), then the nearer of the two bracketing codes. The slope is the largest |dVref/dT| between "
              "neighbouring points 0.5 C apart within the centre plus and minus 2 C, and the box is Vref max minus "
              f"min over the range in 1 C steps. The limits are {SLOPE_LIMIT:g} uV/K and {BOX_LIMIT:g} mV from the "
              f"specification and {BOX_DESIGN:g} mV from the project's design rows.", "",
              "| Corner | Range | Slope within 60 uV/K (%) | Box within 4 mV (%) | Box within 3.5 mV (%) | Both limits (%) "
              "| Median slope (uV/K) | Worst slope (uV/K, die) | Median box (mV) | Worst box (mV, die) | Codes | Dies at code 0 or 31 |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for range_index in (1, 0):
            name = RANGES[range_index][0]
            figures = context["dies"].get((corner, range_index))
            if figures is None:
                lines.append(f"| {corner} | {name} | not run: {context['die_errors'].get(corner, 'no parameter file')} |"
                             + " |" * 10)
                continue
            lines.append(
                f"| {corner} | {name} | {percent(figures['slope_share'])} | {percent(figures['box_share'])} | "
                f"{percent(figures['design_share'])} | {percent(figures['both_share'])} | {figures['median_slope']:.2f} | "
                f"{figures['worst_slope']:.2f} (die {figures['worst_slope_die']}) | {figures['median_box']:.3f} | "
                f"{figures['worst_box']:.3f} (die {figures['worst_box_die']}) | "
                f"{figures['code_low']} to {figures['code_high']}, median {figures['code_median']:g} | {figures['code_ends']} |")

    lines += ["", "### Trimmed codes", "", "How many dies trim to each code.", "",
              "| Corner | Range | Dies by code |", "|---|---|---|"]
    for corner in CORNERS:
        for range_index in (1, 0):
            figures = context["dies"].get((corner, range_index))
            if figures is not None:
                spread = ", ".join(f"{code}: {number}" for code, number in figures["codes"].items())
                lines.append(f"| {corner} | {RANGES[range_index][0]} | {spread} |")

    misses = context["misses"]
    lines += ["", "### Misses", ""]
    if misses:
        lines += ["| Corner | Range | Dies missing a limit of the specification | Dies over 3.5 mV |", "|---|---|---|---|"]
        lines += [f"| {corner} | {name} | {spec} | {design} |" for corner, name, spec, design in misses]
    else:
        lines.append("No die misses the specification's limits or the 3.5 mV design rows at any corner run.")

    lines += ["", "## Vref at every code", "",
              "Vref at the range's centre and the chord slope over the centre plus and minus 2 C, from the model without "
              "mismatch at each corner's supply. The plot `model/record_codes.png` shows every curve.", ""]
    for range_index in (1, 0):
        name, centre, low, high = RANGES[range_index]
        present = [corner for corner in CORNERS if (corner, range_index) in context["codes"]]
        lines += [f"### {name.capitalize()} range, {low:g} to {high:g} C", ""]
        if not present:
            lines.append("No corner ran.")
            continue
        lines.append("| Code | " + " | ".join(f"{corner} Vref (V) | {corner} slope (uV/K)" for corner in present) + " |")
        lines.append("|---|" + "---|---|" * len(present))
        for code in range(CODES):
            cells = []
            for corner in present:
                value, slope, box = context["codes"][(corner, range_index)][code]
                cells += [f"{value:.5f}", f"{slope * 1e6:+.2f}"]
            lines.append(f"| {code} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in context["failures"]] or ["- none"]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"records: wrote {RECORD.relative_to(ROOT)}", flush=True)


def plot_codes(codes, curves):
    # Draw every code's curve of both ranges at each corner
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise MeasureError("matplotlib is not installed here; make records installs requirements-plots.txt") from None

    corners = [corner for corner in CORNERS if any((corner, index) in curves for index in RANGES)]
    figure, axes = plt.subplots(2, len(corners), figsize=(2.2 * len(corners), 4.6), squeeze=False, sharey="row",
                               layout="constrained")
    colours = plt.get_cmap("viridis")
    for column, corner in enumerate(corners):
        for row, range_index in enumerate((1, 0)):
            axis = axes[row][column]
            for code in range(CODES):
                key = (corner, range_index)
                if key not in curves:
                    continue
                temperature, vref = curves[key][code]
                axis.plot(temperature, vref, color=colours(code / (CODES - 1)), linewidth=0.7)
            axis.set_title(f"{corner}, {RANGES[range_index][0]}", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
            if row == 1:
                axis.set_xlabel("Temperature (C)", fontsize=7)
            if column == 0:
                axis.set_ylabel("Vref (V)", fontsize=7)
    mappable = plt.cm.ScalarMappable(cmap=colours, norm=matplotlib.colors.Normalize(0, CODES - 1))
    bar = figure.colorbar(mappable, ax=axes, shrink=0.8, pad=0.01)
    bar.set_label("Trim code", fontsize=7)
    bar.ax.tick_params(labelsize=7)
    figure.suptitle("Vref at codes 0 to 31, model (records bench, parameters from the model bench)", fontsize=9)
    figure.savefig(PLOT, dpi=72)
    plt.close(figure)

    # Store the plot with a palette, since 32 shaded curves make a full-colour PNG too large
    from PIL import Image
    with Image.open(PLOT) as image:
        image.convert("RGB").quantize(colors=128).save(PLOT, optimize=True)
    size = PLOT.stat().st_size
    print(f"records: wrote {PLOT.relative_to(ROOT)} ({size / 1024:.0f} kB)", flush=True)
    if size > 100 * 1024:
        raise MeasureError(f"{PLOT.name} is {size / 1024:.0f} kB, over 100 kB")


# Steps

def model_states(run):
    # Take each corner's model bench line from signoff's output
    states = {}
    for corner in CORNERS:
        path = parameter_file(corner)
        state = {"file": str(path.relative_to(ROOT)) if path.is_file() else "missing", "verdict": "no line"}
        for line in run["lines"]:
            if line.startswith(f"model {corner}:") or line.startswith(f"model {corner} "):
                state["verdict"] = "figures" if "error_mv=" in line.replace(" ", "") else "failed"
                for name in ("error_mv", "code_ambient", "code_cooled"):
                    match = re.search(name + r"\s*=\s*([-\d.eE+]+)", line)
                    if match:
                        state[name] = match.group(1)
        states[corner] = state
    return states


def calibrate(image, folder, context):
    spec = ROOT / MISMATCH_OUT / "spec"
    slopes = sample_figures(spec / SLOPE_BENCH, "slope_uvk", "command.log") * 1e-6
    vrefs = sample_figures(spec / SPREAD_BENCH, "vref", "post.log")
    slope_sigma = sigma(slopes)
    vref_mean = float(np.mean(vrefs))
    spread = sigma(vrefs) / vref_mean

    # Hold the samples to the statistics that signoff computed from them
    for row, own, scale in ((SLOPE_ROW, slope_sigma, 1e6), (SPREAD_ROW, spread, 1.0)):
        statistic = row_statistic(spec / "values.csv", row)
        if abs(own * scale / statistic - 1) > STATISTIC_AGREEMENT:
            raise MeasureError(f"row {row}: the samples give {own * scale:.6g}, signoff wrote {statistic:.6g}")
    correlation = float(np.corrcoef(slopes, vrefs)[0, 1])
    print(f"records: transistors give a slope sigma of {slope_sigma * 1e6:.3f} uV/K, a Vref sigma/mean of "
          f"{spread:.6f} and a correlation of {correlation:+.3f} over {SAMPLES} samples", flush=True)

    # Take the model's sensitivities at tt
    probe = folder / "sensitivity_dies.txt"
    step = SENSITIVITY_STEP
    write_dies(probe, [0.0, step, -step, 0.0], [0.0, 0.0, 0.0, step])
    output = folder / "sensitivity.txt"
    failed = run_parallel([("sensitivity at tt", bench_command(image, parameter_file("tt"), "dies", output, probe),
                            folder / "sensitivity.log")])
    if failed:
        raise MeasureError(f"sensitivity run failed ({failed['sensitivity at tt']})")
    untrimmed, _ = die_table(read_bench(output), 4)
    slope_per_pair = (untrimmed[1, 0] - untrimmed[2, 0]) / (2 * step)
    vref_per_pair = (untrimmed[1, 1] - untrimmed[2, 1]) / (2 * step)
    vref_per_output = (untrimmed[3, 1] - untrimmed[0, 1]) / step
    if abs(vref_per_output - 1) > 1e-6:
        raise MeasureError(f"Vref moves by {vref_per_output:.6f} V per volt of output offset, not 1")

    # Scale the transistors' Vref to the model's own, so that sigma/mean matches
    model_vref = untrimmed[0, 1]
    covariance = offset_covariance(slopes, vrefs * model_vref / vref_mean, slope_per_pair, vref_per_pair)
    pair_sigma, output_sigma = (math.sqrt(covariance[index, index]) for index in (0, 1))
    offset_correlation = covariance[0, 1] / (pair_sigma * output_sigma) if pair_sigma * output_sigma > 0 else 0.0
    print(f"records: pair_offset sigma {pair_sigma * 1e3:.4f} mV, output_offset sigma {output_sigma * 1e3:.4f} mV, "
          f"correlation {offset_correlation:+.3f}", flush=True)
    context["calibration"] = {
        "slope_sigma": slope_sigma, "spread": spread, "vref_mean": vref_mean, "model_vref": model_vref,
        "correlation": correlation, "slope_per_pair": slope_per_pair, "vref_per_pair": vref_per_pair,
        "pair_sigma": pair_sigma, "output_sigma": output_sigma, "offset_correlation": offset_correlation,
        "pair_alone": abs(vref_per_pair) * slope_sigma / abs(slope_per_pair),
    }
    return square_root(covariance)


def analyse(context):
    folder = ROOT / OUT / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    failures = context["failures"]
    image = compile_bench(folder)
    present = [corner for corner in CORNERS if parameter_file(corner).is_file()]
    for corner in CORNERS:
        if corner not in present:
            failures.append(f"{corner}: the model bench left no parameter file, so the corner has no dies and no codes")

    # Calibrate the mismatch, or leave the dies out
    normal = draw_dies()
    calibrated = False
    if "tt" in present:
        try:
            root = calibrate(image, folder, context)
            calibrated = True
        except MeasureError as error:
            context["calibration_error"] = str(error)
            failures.append(f"calibration: {error}")
    else:
        context["calibration_error"] = "tt has no parameter file"

    # Run every corner's codes and dies
    jobs = []
    for corner in present:
        jobs.append((f"codes at {corner}", bench_command(image, parameter_file(corner), "codes", folder / f"codes_{corner}.txt"),
                     folder / f"codes_{corner}.log"))
    if calibrated:
        dies = folder / "dies.txt"
        pair, output = root @ normal
        write_dies(dies, pair, output)
        for corner in present:
            jobs.append((f"{DIES} dies at {corner}",
                         bench_command(image, parameter_file(corner), "dies", folder / f"dies_{corner}.txt", dies),
                         folder / f"dies_{corner}.log"))
    failed = run_parallel(jobs)

    # Summarise the codes
    curves = {}
    for corner in present:
        name = f"codes at {corner}"
        try:
            if name in failed:
                raise MeasureError(failed[name])
            bench = read_bench(folder / f"codes_{corner}.txt")
            table = code_table(bench)
            context["nominal"][corner] = nominal_codes(bench)
        except MeasureError as error:
            failures.append(f"{corner} codes: {error}")
            continue
        for range_index in RANGES:
            curves[(corner, range_index)] = [table[(range_index, code)] for code in range(CODES)]
            context["codes"][(corner, range_index)] = [centre_figures(*table[(range_index, code)], range_index)
                                                        for code in range(CODES)]

    # Summarise the dies
    if calibrated:
        for corner in present:
            name = f"{DIES} dies at {corner}"
            try:
                if name in failed:
                    raise MeasureError(failed[name])
                untrimmed, trimmed = die_table(read_bench(folder / f"dies_{corner}.txt"), DIES)
            except MeasureError as error:
                context["die_errors"][corner] = str(error)
                failures.append(f"{corner} dies: {error}")
                continue
            if corner == "tt":
                c = context["calibration"]
                c["model_slope_sigma"] = sigma(untrimmed[:, 0])
                c["model_vref_mean"] = float(np.mean(untrimmed[:, 1]))
                c["model_spread"] = sigma(untrimmed[:, 1]) / c["model_vref_mean"]
                c["model_correlation"] = float(np.corrcoef(untrimmed[:, 0], untrimmed[:, 1])[0, 1])
            for range_index in RANGES:
                figures = summary(trimmed["code"][:, range_index], trimmed["slope"][:, range_index],
                                  trimmed["box"][:, range_index])
                context["dies"][(corner, range_index)] = figures
                name = RANGES[range_index][0]
                print(f"records: {corner} {name}: {percent(figures['both_share'])}% within both limits, "
                      f"{percent(figures['design_share'])}% within 3.5 mV, worst slope {figures['worst_slope']:.2f} uV/K, "
                      f"worst box {figures['worst_box']:.3f} mV, codes {figures['code_low']} to {figures['code_high']}",
                      flush=True)
                spec_misses = round(figures["dies"] * (1 - figures["both_share"]))
                design_misses = round(figures["dies"] * (1 - figures["design_share"]))
                if spec_misses or design_misses:
                    context["misses"].append((corner, name, spec_misses, design_misses))
        if "model_slope_sigma" not in context["calibration"]:
            context["calibration"].update(model_slope_sigma=math.nan, model_spread=math.nan, model_vref_mean=math.nan,
                                          model_correlation=math.nan)
    if curves:
        try:
            plot_codes(context["codes"], curves)
        except MeasureError as error:
            failures.append(f"plot: {error}")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    name = result.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(arguments):
    if arguments not in ([], ["--reuse"]):
        print("usage: records.py [--reuse]", file=sys.stderr)
        return 2
    context = {"date": date.today().isoformat(), "commit": commit(), "runs": [], "model": {}, "dies": {},
               "die_errors": {}, "codes": {}, "nominal": {}, "misses": [], "failures": [], "reused": bool(arguments)}

    # Simulate the parameter files and the transistors' mismatch, or take an earlier run's
    if arguments:
        for folder, benches, corners in ((MODEL_OUT, ["model"], CORNERS), (MISMATCH_OUT, [SLOPE_BENCH, SPREAD_BENCH], ["tt"])):
            log = ROOT / folder.parent / f"{folder.name}.log"
            if not log.is_file():
                print(f"error: records: --reuse needs {log.relative_to(ROOT)}", file=sys.stderr)
                return 1
            lines = log.read_text().splitlines()
            status = int(lines[-1].split()[-1]) if lines and lines[-1].startswith("exit ") else -1
            command = f"signoff sim {CONFIG} {' '.join(benches)} --corner {','.join(corners)} -j {JOBS} --out {folder}"
            context["runs"].append({"command": command, "status": status, "lines": lines})
    else:
        for folder, benches, corners in ((MODEL_OUT, ["model"], CORNERS), (MISMATCH_OUT, [SLOPE_BENCH, SPREAD_BENCH], ["tt"])):
            run = signoff_sim(benches, corners, folder)
            (ROOT / folder.parent / f"{folder.name}.log").write_text("\n".join(run["lines"] + [f"exit {run['status']}"]) + "\n")
            context["runs"].append(run)
    for run in context["runs"]:
        if run["status"] != 0:
            context["failures"].append(f"`{run['command']}` exited {run['status']}")
    context["model"] = model_states(context["runs"][0])

    try:
        analyse(context)
    except MeasureError as error:
        context["failures"].append(f"analysis stopped: {error}")
        print(f"error: records: {error}", file=sys.stderr)

    # Hold the records bench's trim procedure to the model bench's
    for corner, codes in context["nominal"].items():
        state = context["model"][corner]
        theirs = (state.get("code_ambient"), state.get("code_cooled"))
        if theirs != (str(codes[0]), str(codes[1])):
            context["failures"].append(f"{corner}: the records bench trims the die without mismatch to {codes[1]} cooled "
                                       f"and {codes[0]} ambient, the model bench to {theirs[1]} and {theirs[0]}")
    write_record(context)
    print(f"records: {len(context['failures'])} failures", flush=True)
    return 1 if context["failures"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
