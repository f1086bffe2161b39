# LOGBIR electrical characteristics table

import argparse
import datetime
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "characteristics.rst"
CONFIGURATIONS = ("logbir", "logbir_core")
VERDICTS = ("PASS", "OPEN")

# Rows of the table, in order: configuration, row, parameter, and how to show it
ROWS = [
    ("logbir", "function_typical", "Vref, untrimmed (code 16), typical corner", {}),
    ("logbir", "function", "Vref, untrimmed (code 16)", {}),
    ("logbir_core", "core_function", "Vref, untrimmed (code 16), from the drawn core's own run", {}),
    ("logbir", "supply_current", "Supply current", {}),
    ("logbir", "startup", "Starts after a 10 us supply ramp (1 is yes)", {}),
    ("logbir", "settle_powerup", "Power-up settling to 0.1%, from the start of a 10 us ramp", {}),
    ("logbir", "startup_peak", "Vref above its final value during power-up", {}),
    ("logbir", "startup_slow_ramp", "Starts after a 100 us supply ramp (1 is yes)", {}),
    ("logbir", "settle_slow_ramp", "Power-up settling to 0.1%, from the start of a 100 us ramp", {}),
    ("logbir", "settle_range", "Settling to 0.1% after a change of cool, either direction", {}),
    ("logbir", "range_step_size", "Vref step, cooled minus ambient, at code 16", {}),
    ("logbir", "stability", "Phase margin of the Vref loop, 1 and 5 pF load", {}),
    ("logbir", "slope_cooled", "Trimmed slope, largest within -22 to -18 C", {"stretch": "slope_cooled_stretch"}),
    ("logbir", "slope_ambient", "Trimmed slope, largest within 38 to 42 C", {"stretch": "slope_ambient_stretch"}),
    ("logbir", "box_cooled", "Trimmed Vref, largest minus least over -40 to 0 C", {}),
    ("logbir", "box_ambient", "Trimmed Vref, largest minus least over 0 to 85 C", {}),
    ("logbir", "spread", "Untrimmed Vref, sigma over mean of 40 mismatch samples, 1.62 V, -40 C, cooled",
     {"scale": 100.0, "unit": "%"}),
    ("logbir", "startup_mismatch", "Every mismatch sample starts (1 is yes)", {}),
    ("logbir", "psrr", "Supply rejection at 1 kHz", {"stretch": "psrr_stretch"}),
    ("logbir", "noise", "Output noise from 10 Hz to 10 kHz", {}),
    ("logbir", "trim_span", "Slope change from code 0 to 31, share of the PTAT slope at code 16, ambient centre", {}),
    ("logbir", "trim_bit0", "Slope step of bit 0 (code 1 against code 0), ambient centre", {}),
    ("logbir", "trim_bit1", "Slope step of bit 1 (code 2 against code 0), ambient centre", {}),
    ("logbir", "trim_bit2", "Slope step of bit 2 (code 4 against code 0), ambient centre", {}),
    ("logbir", "trim_bit3", "Slope step of bit 3 (code 8 against code 0), ambient centre", {}),
    ("logbir", "trim_bit4", "Slope step of bit 4 (code 16 against code 0), ambient centre", {}),
    ("logbir", "reserve_cooled", "Slope reserve beyond the target at codes 0 and 31, cooled centre", {}),
    ("logbir", "reserve_ambient", "Slope reserve beyond the target at codes 0 and 31, ambient centre", {}),
    ("logbir", "slope_mismatch", "Untrimmed slope at code 16 within 38 to 42 C, sigma of 40 mismatch samples", {}),
    ("logbir", "model_agreement", "Model against transistors, largest Vref difference over each range at codes 0, 16, 31 and the trimmed code, at 1.62, 1.8 and 1.98 V", {"model": True}),
]

# Rows that the run judges but the datasheet leaves to the design documents
DESIGN_ROWS = {
    "logbir": {"op_live", "tail12_margin", "tail34_margin", "box_cooled_design", "box_ambient_design", "diode_ratio",
               "psrr_100k", "psrr_min", "supply_step_excursion", "supply_step_settle"},
    "logbir_core": set(),
}

# Items of the spec check that are not rows
OTHER_ITEMS = {"logbir": set(), "logbir_core": {"corners"}}

AREA = ("logbir_core", "logbir_core.area_um2")

FIGURE_TEXT = re.compile(
    r"^(?P<value>-?[0-9.eE+-]+)(?: (?P<unit>[^()]+?))? \((?P<limit>[^()]+)\) at (?P<where>[^;]+?)"
    r"(?:; (?P<count>\d+) values from (?P<least>-?[0-9.eE+-]+) to (?P<greatest>-?[0-9.eE+-]+)"
    r"(?:, (?P<outside>\d+) outside)?)?$")
LIMIT_PART = re.compile(r"^at (?P<kind>least|most) (?P<number>-?[0-9.eE+-]+)$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<verdict>met|missed)[^:]*: (?P<text>.+)$")
SCHEMATIC_NOTE = re.compile(r"^(?P<cells>\w+(?:, \w+)*): simulated from the SPICE netlist, with no layout extracted$")
WIRING = re.compile(r"^(?P<capacitance>[0-9.]+) fF and (?P<resistors>\d+) resistors of wiring")


class CharacteristicsError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CharacteristicsError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CharacteristicsError(f"{what}: {text!r} is not finite")
    return value


def key(mapping, name, what):
    if not isinstance(mapping, dict) or name not in mapping:
        raise CharacteristicsError(f"{what}: no key {name!r}")
    return mapping[name]


# Reading the run

class Report:
    def __init__(self, folder, name):
        self.name = name
        self.path = folder / name / "report.json"
        print(f"characteristics: reading {self.path}", flush=True)
        if not self.path.is_file():
            raise CharacteristicsError(f"{self.path}: file missing; run the sign-off of {name} first")
        try:
            self.data = json.loads(self.path.read_text())
        except json.JSONDecodeError as error:
            raise CharacteristicsError(f"{self.path}: not JSON ({error})") from None
        self.where = f"{self.path}"
        self.version = key(self.data, "version", self.where)
        self.verdict = key(self.data, "verdict", self.where)
        if key(self.data, "name", self.where) != name:
            raise CharacteristicsError(f"{self.where}: the report is of {self.data['name']!r}, not {name!r}")
        if self.verdict not in VERDICTS:
            raise CharacteristicsError(f"{self.where}: verdict {self.verdict}, so the run is not a finished "
                                       f"sign-off ({' or '.join(VERDICTS)})")
        self.written = datetime.datetime.fromtimestamp(self.path.stat().st_mtime, datetime.timezone.utc)
        self.figures = key(self.data, "figures", self.where)
        self.inputs = key(self.data, "inputs", self.where)
        spec = key(key(self.data, "checks", self.where), "spec", f"{self.where} checks")
        self.items = {}
        for item in key(spec, "items", f"{self.where} spec"):
            self.items[key(item, "name", f"{self.where} spec item")] = item
        self.notes = key(spec, "notes", f"{self.where} spec")
        self.stretch = {}
        self.schematic = set()
        for note in self.notes:
            match = STRETCH_NOTE.match(note)
            if match:
                self.stretch[match["name"]] = match
            match = SCHEMATIC_NOTE.match(note)
            if match:
                self.schematic.update(match["cells"].split(", "))
        print(f"characteristics: {name} verdict {self.verdict}, {len(self.items)} spec items, "
              f"written {self.written:%Y-%m-%d %H:%M} UTC", flush=True)

    def item(self, name):
        if name not in self.items:
            raise CharacteristicsError(f"{self.where}: no spec row {name!r}")
        return self.items[name]


def limits_of(root, configuration, name):
    # Read an unmeasured row's limit from the configuration and the locked limits it includes,
    # since the report prints a row's limit only beside its figure
    for path in (root / "signoff" / f"{configuration}.limits.toml", root / "signoff" / f"{configuration}.toml"):
        if not path.is_file():
            continue
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("name") == name:
                return {"least": row.get("min"), "most": row.get("max")}, row.get("unit", "")
    raise CharacteristicsError(f"signoff/{configuration}: no limit for the unmeasured row {name!r}")


def parse_limit(text, what):
    bounds = {"least": None, "most": None}
    for part in text.split(", "):
        match = LIMIT_PART.match(part)
        if not match:
            raise CharacteristicsError(f"{what}: limit {text!r} is not understood")
        bounds[match["kind"]] = number(match["number"], what)
    return bounds


def parse_figure(text, what):
    match = FIGURE_TEXT.match(text)
    if not match:
        raise CharacteristicsError(f"{what}: item text {text!r} is not understood")
    where, _, statistic = match["where"].partition(", ")
    return {
        "value": number(match["value"], what),
        "unit": match["unit"] or "",
        "limit": parse_limit(match["limit"], what),
        "where": where,
        "statistic": statistic,
        "least": number(match["least"], what) if match["least"] else None,
        "greatest": number(match["greatest"], what) if match["greatest"] else None,
        "count": int(match["count"]) if match["count"] else None,
    }


# Showing the figures

WORDS = {"cool=1": "cooled", "cool=0": "ambient"}


def show_where(where, statistic):
    words = []
    for word in where.split():
        if word in WORDS:
            words.append(WORDS[word])
        elif word.startswith("cload="):
            words.append(word.removeprefix("cload=").replace("p", " pF"))
        elif word.startswith("temp="):
            words.append(word.removeprefix("temp=") + " C")
        elif word.startswith("vdd="):
            words.append(word.removeprefix("vdd=") + " V")
        else:
            words.append(word)
    text = ", ".join(words).replace("sample, ", "sample ")
    if statistic:
        text += f" ({statistic})"
    return text


def show_number(value, scale=1.0):
    return f"{value * scale:.5g}"


def show_limit(bounds, scale=1.0):
    parts = []
    if bounds["least"] is not None:
        parts.append(f"at least {show_number(bounds['least'], scale)}")
    if bounds["most"] is not None:
        parts.append(f"at most {show_number(bounds['most'], scale)}")
    if not parts:
        raise CharacteristicsError("a row has no limit")
    return ", ".join(parts)


def row_cells(report, root, name, label, options, source):
    what = f"{report.where} row {name}"
    item = report.item(name)
    status = key(item, "status", what)
    pending = item.get("pending")
    scale = options.get("scale", 1.0)
    figure_key = f"spec.{name}"

    # Show an unmeasured row with its limit and its pending reason
    if figure_key not in report.figures:
        if status == "pass" or not pending:
            raise CharacteristicsError(f"{what}: no figure, and the row is not on the pending list")
        bounds, unit = limits_of(root, report.name, name)
        return [label, show_limit(bounds, scale), "not measured", options.get("unit", unit), "", "", source,
                "pending"], (name, pending)

    figure = parse_figure(key(item, "text", what), what)
    value = number(str(report.figures[figure_key]), what)
    if abs(value - figure["value"]) > 1e-4 * max(abs(value), 1e-12) + 1e-12:
        raise CharacteristicsError(f"{what}: figure {value} and item text {figure['value']} differ")
    limit = show_limit(figure["limit"], scale)
    verdict = {"pass": "met", "fail": "missed"}.get(status)
    if verdict is None:
        raise CharacteristicsError(f"{what}: status {status!r} is not understood")
    if pending:
        verdict += ", pending"

    # Give the stretch limit beside the binding one
    if "stretch" in options:
        stretch = report.stretch.get(options["stretch"])
        if stretch is None:
            raise CharacteristicsError(f"{report.where}: no stretch row {options['stretch']!r}")
        stretch_figure = parse_figure(stretch["text"], f"{report.where} row {options['stretch']}")
        limit += f" (stretch {show_limit(stretch_figure['limit'], scale)})"
        verdict += f", stretch {stretch['verdict']}"

    spread = ""
    if figure["least"] is not None:
        spread = (f"{show_number(figure['least'], scale)} to {show_number(figure['greatest'], scale)} "
                  f"({figure['count']} cases)")
    return [label, limit, show_number(value, scale), options.get("unit", figure["unit"]),
            show_where(figure["where"], figure["statistic"]), spread, source, verdict], (name, pending) if pending else None


def check_rows(report):
    shown = {name for configuration, name, _, _ in ROWS if configuration == report.name}
    stretch = {options["stretch"] for configuration, _, _, options in ROWS if configuration == report.name
               and "stretch" in options}
    known = shown | DESIGN_ROWS[report.name] | OTHER_ITEMS[report.name]
    for name in report.items:
        if name not in known:
            raise CharacteristicsError(f"{report.where}: row {name!r} is neither shown nor listed as a design row")
    for name in report.stretch:
        if name not in stretch:
            raise CharacteristicsError(f"{report.where}: stretch row {name!r} belongs to no shown row")


def check_same_design(main, core):
    # Refuse reports of two different designs
    shared = set(main.inputs) & set(core.inputs)
    if not any(path.endswith(".gds") for path in shared):
        raise CharacteristicsError("the two reports share no layout among their inputs")
    for path in sorted(shared):
        if main.inputs[path] != core.inputs[path]:
            raise CharacteristicsError(f"the two reports were made from different versions of {path}")


def extraction(main, core):
    # Name what the rows simulate, from the run's own notes and extraction
    if "logbir_core" in main.schematic:
        raise CharacteristicsError(f"{main.where}: the core was simulated from its schematic")
    pex = key(key(core.data, "checks", core.where), "pex", f"{core.where} checks")
    if key(pex, "status", f"{core.where} pex") != "pass":
        raise CharacteristicsError(f"{core.where}: the core's extraction did not pass")
    items = key(pex, "items", f"{core.where} pex")
    match = WIRING.match(key(items[0], "text", f"{core.where} pex item")) if items else None
    if not match:
        raise CharacteristicsError(f"{core.where}: the extraction item gives no wiring")
    resistors = int(match["resistors"])
    schematic = sorted(main.schematic)
    if not schematic:
        raise CharacteristicsError(f"{main.where}: no note names the cells simulated from their schematics")
    return {"capacitance": number(match["capacitance"], f"{core.where} pex"), "resistors": resistors,
            "schematic": schematic}


# Writing the table

def escape(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("|", "\\|").replace("`", "\\`")


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 14 8 6 16 14 8 8", ""]
    header = ["Parameter", "Limit", "Worst", "Unit", "Worst at", "Least to greatest", "Source", "Status"]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            mark = "* -" if index == 0 else "  -"
            lines.append(f"   {mark} {escape(str(cell))}".rstrip())
    return lines


def shown_folder(folder, root):
    folder = folder.resolve()
    return str(folder.relative_to(root)) if folder.is_relative_to(root) else str(folder)


def generate(folder, root=ROOT):
    main = Report(folder, "logbir")
    core = Report(folder, "logbir_core")
    check_same_design(main, core)
    for report in (main, core):
        check_rows(report)
    extracted = extraction(main, core)
    wiring = "capacitance only" if extracted["resistors"] == 0 else "capacitance and resistance"
    source = "extracted core"

    rows, pending = [], []
    for configuration, name, label, options in ROWS:
        report = main if configuration == "logbir" else core
        row_source = "model" if options.get("model") else source
        cells, held = row_cells(report, root, name, label, options, row_source)
        rows.append(cells)
        if held:
            pending.append(held)
    area = number(str(key(core.figures, AREA[1], core.where)), f"{core.where} {AREA[1]}")
    rows.append(["Area of the drawn core", "reported only", f"{area:.0f}", "um2", "", "", "layout", "reported"])
    print(f"characteristics: {len(rows)} rows, {len(pending)} pending", flush=True)

    written = max(main.written, core.written)
    lines = [
        ".. Generated by doc/characteristics.py from the reports in the run folder named below. Do not edit;",
        "   run make characteristics after a sign-off run.",
        "",
        f"This table is generated by ``doc/characteristics.py`` from the sign-off run in ``{shown_folder(folder, root)}``, "
        f"whose reports were written on {written:%Y-%m-%d} at {written:%H:%M} UTC by signoff {main.version}. "
        f"Every figure in it comes from that run. The full reference's configuration ended "
        f"SIGNOFF {main.verdict} and the drawn core's SIGNOFF {core.verdict}.",
        "",
        f"In every row the core is drawn and extracted ({wiring}, {extracted['capacitance']:.0f} fF of wiring), "
        f"while {', '.join(extracted['schematic'][:-1])} and {extracted['schematic'][-1]} are simulated from "
        f"their schematics. The source reads \"extracted core\" for those rows. The model row compares the "
        f"real-number model with the same transistors. \"Worst at\" names the corner and case of each "
        f"row's worst figure, and \"Least to greatest\" spans every corner and case that the row judges.",
        "",
    ]
    lines += table(rows)
    if pending:
        lines += ["", "These rows stand on the pending list of the run:", ""]
        lines += [f"- ``{name}``: {escape(reason)}" for name, reason in pending]
    design = sorted(DESIGN_ROWS["logbir"] & set(main.items))
    if design:
        lines += ["", "The run also judges the design's own margin rows, which are not repeated here: "
                  + ", ".join(f"``{name}``" for name in design) + "."]
    return "\n".join(lines) + "\n"


def write(text, output):
    # Write through a temporary file, so that a failed run leaves the old table whole
    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=".characteristics.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, output)
    print(f"characteristics: wrote {output}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's characteristics table from a sign-off run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff"),
                        help="folder holding logbir/report.json and logbir_core/report.json")
    parser.add_argument("--output", default=str(OUTPUT), help="table to write")
    options = parser.parse_args(arguments)
    try:
        text = generate(Path(options.run))
    except CharacteristicsError as error:
        print(f"error: characteristics: {error}", file=sys.stderr)
        return 1
    write(text, Path(options.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
