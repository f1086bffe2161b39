# LOGBIR trim search and trimmed temperature figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import ngspice  # noqa: E402
from measure import MeasureError  # noqa: E402

RANGES = {"cooled": (1, -20.0, -40.0, 0.0), "ambient": (0, 40.0, 0.0, 85.0)}
HALF_WINDOW = 2.0
SLOPE_STEP = 0.5
BOX_STEP = 1.0
CHECK_AGREEMENT = 0.1e-3
SETTLED_FROM = 1.5e-3
REF_DRIFT = 50e-6
SPAN_CODES = (0, 1, 2, 4, 8, 16, 31)
NGSPICE_RUNS = 50
SEED_TIME = "600u"

CIRCUIT = """
* Supply ramp
vsupply vdd 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
vground vss 0 0

* Device under test, loaded by its next stage
xdut vdd vss ref cool trim4 trim3 trim2 trim1 trim0 logbir
* 2 pF: (31.47 + 0.15) um squared at 2 fF/um2
xload ref vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Pin drivers, kit inverters of standard-cell size
{drivers}"""

DRIVER = """v{pin}_in {pin}_in vss pwl(0 {{vdd*(1-{param})}} 1 {{vdd*(1-{param})}})
x{pin}_p {pin} {pin}_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x{pin}_n {pin} {pin}_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
"""


class Runner:
    def __init__(self):
        self.runner = ngspice.Runner(NGSPICE_RUNS)
        self.folder = self.runner.folder

    def deck(self, name, params, control, state=None):
        pins = [("cool", "cool")] + [(f"trim{bit}", f"bit{bit}") for bit in range(4, -1, -1)]
        drivers = "".join(DRIVER.format(pin=pin, param=param) for pin, param in pins)
        circuit = CIRCUIT.format(drivers=drivers)
        if state:
            circuit += f"\n.include {state}"
        return self.runner.deck(f"LOGBIR trim {name}", circuit, params,
                                "set wr_singlescale\nset wr_vecnames\nsave ref xdut.xcore.vd2\n" + control)

    def run(self, name, params, control, settle_at=None):
        # Seed a sweep's first operating point from a power-up settled at its own code and first
        # temperature
        state = None
        if settle_at is not None:
            state = self.runner.seed(name, self.deck(
                f"{name} settle", params,
                f"option temp={settle_at:g}\noption method=gear\ntran 1u {SEED_TIME} 0 5u\nwrnodev {name}_state.txt"))
        self.runner.run(name, self.deck(name, params, control, state))

    def table(self, name, columns):
        return measure.read_table(self.folder / name, columns)


def code_params(cool, code):
    params = {"cool": cool}
    params.update({f"bit{bit}": (code >> bit) & 1 for bit in range(5)})
    return params


def sweep(low, high, step):
    return f"dc temp {low:g} {high:g} {step:g}"


def search(runner, range_name):
    cool, centre, low, high = RANGES[range_name]

    def difference(code):
        name = f"search_{range_name}_{code}"
        runner.run(name, code_params(cool, code),
                   f"{sweep(centre - HALF_WINDOW, centre + HALF_WINDOW, 2 * HALF_WINDOW)}\nwrdata {name}.txt ref",
                   settle_at=centre - HALF_WINDOW)
        data = runner.table(f"{name}.txt", ["temp-sweep", "ref"])
        if len(data["ref"]) != 2:
            raise MeasureError(f"{name}.txt: expected 2 points, found {len(data['ref'])}")
        result = data["ref"][1] - data["ref"][0]
        print(f"{range_name}: code {code:2d} gives Vref({centre + HALF_WINDOW:g} C) - Vref({centre - HALF_WINDOW:g} C) "
              f"of {result * 1e6:+.1f} uV", flush=True)
        return result

    code, _ = measure.trim_search(difference)
    print(f"{range_name}: code {code}", flush=True)
    return code


def trimmed(runner, range_name, code):
    # Sweep the range in 1 C steps for the box and the centre window in 0.5 C steps for the slope,
    # then check the sweep's centre against a settled transient
    cool, centre, low, high = RANGES[range_name]
    name = f"trimmed_{range_name}"
    params = code_params(cool, code)
    runner.run(f"{name}_box", params, f"{sweep(low, high, BOX_STEP)}\nwrdata {name}_box.txt ref", settle_at=low)
    runner.run(f"{name}_window", params,
               f"{sweep(centre - HALF_WINDOW, centre + HALF_WINDOW, SLOPE_STEP)}\nwrdata {name}_window.txt ref xdut.xcore.vd2",
               settle_at=centre - HALF_WINDOW)
    runner.run(f"{name}_check", params, "\n".join([
        f"option temp={centre:g}",
        "option method=gear",
        "tran 1u 2m 0 5u",
        f"wrdata {name}_check.txt ref xdut.xcore.vd2",
    ]))
    box = runner.table(f"{name}_box.txt", ["temp-sweep", "ref"])
    window = runner.table(f"{name}_window.txt", ["temp-sweep", "ref", "xdut.xcore.vd2"])
    check = runner.table(f"{name}_check.txt", ["time", "ref", "xdut.xcore.vd2"])

    # Compare the transient with the sweep at the centre
    for column in ("ref", "xdut.xcore.vd2"):
        swept = float(np.interp(centre, window["temp-sweep"], window[column]))
        try:
            settled = measure.final_value(check["time"], check[column], SETTLED_FROM, REF_DRIFT)
        except MeasureError as error:
            raise MeasureError(f"{range_name}: transient check of {column} at {centre:g} C: {error}") from None
        difference = settled - swept
        print(f"{range_name}: transient check of {column} at {centre:g} C: {settled:.6f} V against sweep {swept:.6f} V "
              f"({difference * 1e3:+.4f} mV)", flush=True)
        if abs(difference) > CHECK_AGREEMENT:
            raise MeasureError(f"{range_name}: transient and .dc sweep differ by {difference * 1e3:.4f} mV in {column}")

    slope = measure.worst_slope(window["temp-sweep"], window["ref"], centre - HALF_WINDOW, centre + HALF_WINDOW)
    return abs(slope) * 1e6, measure.box(box["temp-sweep"], box["ref"], low, high) * 1e3


def span(runner):
    # Slopes at the ambient centre for the codes that set the span and each bit
    cool, centre, low, high = RANGES["ambient"]
    for code in SPAN_CODES:
        runner.run(f"span_{code}", code_params(cool, code),
                   f"{sweep(centre - HALF_WINDOW, centre + HALF_WINDOW, HALF_WINDOW)}\nwrdata span_{code}.txt ref xdut.xcore.vd2",
                   settle_at=centre - HALF_WINDOW)
    slopes = {}
    for code in SPAN_CODES:
        data = runner.table(f"span_{code}.txt", ["temp-sweep", "ref", "xdut.xcore.vd2"])
        temperature = data["temp-sweep"]
        slopes[code] = measure.chord_slope(temperature, data["ref"], centre - HALF_WINDOW, centre + HALF_WINDOW)
        if code == 16:
            diode = measure.chord_slope(temperature, data["xdut.xcore.vd2"], centre - HALF_WINDOW, centre + HALF_WINDOW)
        print(f"ambient: code {code:2d} slope {slopes[code] * 1e6:+.2f} uV/K", flush=True)
    ptat = slopes[16] - diode
    if ptat <= 0:
        raise MeasureError(f"PTAT term slope at code 16 is {ptat * 1e6:.2f} uV/K, not positive")
    return slopes, ptat


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"trim: corner {corner}, process {os.environ.get('SIGNOFF_PROCESS', 'unknown')}, "
          f"vdd {os.environ.get('SIGNOFF_VDD', 'unknown')}", flush=True)
    try:
        runner = Runner()
        figures = {}
        for range_name in RANGES:
            code = search(runner, range_name)
            slope, box = trimmed(runner, range_name, code)
            figures[f"code_{range_name}"] = (code, 0)
            figures[f"slope_{range_name}_uvk"] = (slope, 2)
            figures[f"box_{range_name}_mv"] = (box, 3)
        slopes, ptat = span(runner)
    except MeasureError as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1

    for name in ("code_cooled", "code_ambient", "slope_cooled_uvk", "slope_ambient_uvk", "box_cooled_mv", "box_ambient_mv"):
        value, digits = figures[name]
        print(f"{name} = {value:.{digits}f}")
    print(f"span_pct = {100 * (slopes[31] - slopes[0]) / ptat:.2f}")
    for bit in range(5):
        print(f"bit{bit}_uvk = {(slopes[1 << bit] - slopes[0]) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
