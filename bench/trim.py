# LOGBIR trim search and trimmed temperature figures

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
LOWEST_CODE, HIGHEST_CODE = 0, 31
SEED_TIME = "600u"
MISMATCH_CODE = 16

# Count the runs as settle and sweep for each centre sweep (at most 8 codes cooled and 12
# ambient) and five for each trimmed range
NGSPICE_RUNS = 2 * (8 + 12) + 2 * 5
MISMATCH_RUNS = 2

# Aim each range's centre slope at this target, in V/K. The ambient target centres the box
# between 0 and 85 C, because the window is asymmetric about 40 C and the curvature negative.
# It is the mean of the centre slopes at which scratch box sweeps at tt, slow_cold, fast_hot
# and slow_hot had their least box (19.3, 17.1, 21.1 and 14.9 uV/K).
TARGET_SLOPE = {"cooled": 0.0, "ambient": 18e-6}

# Solve the sweeps to a few hundred nanovolts, because reltol 1e-4 lets a 1.16 V node hold
# its old solution for about 100 uV and snap
TOLERANCES = "option reltol=1e-6 vntol=1e-9"

# Fail a sweep whose residual from a smooth fit steps by more than 3 uV. A clean sweep at
# these tolerances steps by about 1 uV, a held solution by tens of uV, and half an LSB of the
# trim moves the centre difference by about 14 uV.
RESIDUAL_STEP = 3e-6
FIT_DEGREE = {"box": 6, "window": 2}

CIRCUIT = """
* Supply ramp
vsupply vdd 0 dc {{supply}} pwl(0 0 10u {{supply}})
vground vss 0 0

* Device under test, loaded by its next stage
xdut vdd vss ref cool trim4 trim3 trim2 trim1 trim0 logbir
* 2 pF: (31.47 + 0.15) um squared at 2 fF/um2
xload ref vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Pin drivers, kit inverters of standard-cell size
{drivers}"""

DRIVER = """v{pin}_in {pin}_in vss pwl(0 {{supply*(1-{param})}} 1 {{supply*(1-{param})}})
x{pin}_p {pin} {pin}_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x{pin}_n {pin} {pin}_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
"""


class Runner:
    def __init__(self, limit=NGSPICE_RUNS):
        self.runner = ngspice.Runner(limit)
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


def code_params(cool, code, supply="{vdd}"):
    # Run from the corner's supply unless a bench names another
    params = {"supply": supply, "cool": cool}
    params.update({f"bit{bit}": (code >> bit) & 1 for bit in range(5)})
    return params


def sweep(low, high, step):
    return f"{TOLERANCES}\ndc temp {low:g} {high:g} {step:g}"


class Centre:
    # Run each range's centre sweep once per code and share it between the search, the reserve
    # and the span. Three points are too few for the smoothness check, so each sweep starts from
    # its own settled power-up instead.

    def __init__(self, runner):
        self.runner = runner
        self.tables = {}

    def table(self, range_name, code):
        if (range_name, code) not in self.tables:
            cool, centre, low, high = RANGES[range_name]
            name = f"centre_{range_name}_{code}"
            self.runner.run(name, code_params(cool, code),
                            f"{sweep(centre - HALF_WINDOW, centre + HALF_WINDOW, HALF_WINDOW)}\n"
                            f"wrdata {name}.txt ref xdut.xcore.vd2",
                            settle_at=centre - HALF_WINDOW)
            data = self.runner.table(f"{name}.txt", ["temp-sweep", "ref", "xdut.xcore.vd2"])
            if len(data["ref"]) != 3:
                raise MeasureError(f"{name}.txt: expected 3 points, found {len(data['ref'])}")
            self.tables[(range_name, code)] = data
        return self.tables[(range_name, code)]

    def slope(self, range_name, code, column="ref"):
        cool, centre, low, high = RANGES[range_name]
        data = self.table(range_name, code)
        return measure.chord_slope(data["temp-sweep"], data[column], centre - HALF_WINDOW, centre + HALF_WINDOW)


def search(centre_sweeps, range_name):
    centre = RANGES[range_name][1]
    target = TARGET_SLOPE[range_name]

    shown = set()

    def difference(code):
        slope = centre_sweeps.slope(range_name, code)
        if code not in shown:
            shown.add(code)
            print(f"{range_name}: code {code:2d} slope {slope * 1e6:+.2f} uV/K at {centre:g} C, "
                  f"{(slope - target) * 1e6:+.2f} uV/K from the target", flush=True)
        return slope - target

    # Search MSB first, then take the nearer of the two bracketing codes
    code, _ = measure.trim_search(difference)
    code, _ = measure.nearer_code(code, difference)
    landing = centre_sweeps.slope(range_name, code)
    print(f"{range_name}: code {code} lands at {landing * 1e6:+.2f} uV/K against a target of "
          f"{target * 1e6:+.2f} uV/K", flush=True)

    # Measure the slope left beyond the target at each end of the code range
    reserve = measure.trim_reserve(centre_sweeps.slope(range_name, LOWEST_CODE),
                                   centre_sweeps.slope(range_name, HIGHEST_CODE), target)
    print(f"{range_name}: reserve {reserve * 1e6:.2f} uV/K", flush=True)
    return code, landing, reserve


def smooth(name, temperature, value, kind):
    try:
        step = measure.smooth_sweep(temperature, value, FIT_DEGREE[kind], RESIDUAL_STEP)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    print(f"{name}: largest residual step {step * 1e6:.2f} uV from a fit of degree {FIT_DEGREE[kind]}", flush=True)
    return step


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

    # Refuse sweeps that hold and snap
    steps = {
        "box": smooth(f"{name}_box", box["temp-sweep"], box["ref"], "box"),
        "window": smooth(f"{name}_window", window["temp-sweep"], window["ref"], "window"),
    }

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
    return abs(slope) * 1e6, measure.box(box["temp-sweep"], box["ref"], low, high) * 1e3, steps


def span(centre_sweeps):
    # Slopes at the ambient centre for the codes that set the span and each bit
    slopes = {code: centre_sweeps.slope("ambient", code) for code in SPAN_CODES}
    for code in SPAN_CODES:
        print(f"ambient: code {code:2d} slope {slopes[code] * 1e6:+.2f} uV/K", flush=True)
    ptat = slopes[16] - centre_sweeps.slope("ambient", 16, "xdut.xcore.vd2")
    if ptat <= 0:
        raise MeasureError(f"PTAT term slope at code 16 is {ptat * 1e6:.2f} uV/K, not positive")
    return slopes, ptat


def slope_mismatch():
    # Settle a power-up and sweep the ambient centre window at the mid code
    runner = Runner(MISMATCH_RUNS)
    cool, centre, low, high = RANGES["ambient"]
    name = "slope_mismatch"
    runner.run(name, code_params(cool, MISMATCH_CODE),
               f"{sweep(centre - HALF_WINDOW, centre + HALF_WINDOW, HALF_WINDOW)}\nwrdata {name}.txt ref",
               settle_at=centre - HALF_WINDOW)
    data = runner.table(f"{name}.txt", ["temp-sweep", "ref"])
    if len(data["ref"]) != 3:
        raise MeasureError(f"{name}.txt: expected 3 points, found {len(data['ref'])}")
    slope = measure.chord_slope(data["temp-sweep"], data["ref"], centre - HALF_WINDOW, centre + HALF_WINDOW)
    print(f"slope_uvk = {slope * 1e6:.3f}")


def trim():
    runner = Runner()
    centre_sweeps = Centre(runner)
    figures = {}
    steps = {}
    for range_name in RANGES:
        code, landing, reserve = search(centre_sweeps, range_name)
        slope, box, steps[range_name] = trimmed(runner, range_name, code)
        figures[f"code_{range_name}"] = (code, 0)
        figures[f"landing_{range_name}_uvk"] = (landing * 1e6, 2)
        figures[f"reserve_{range_name}_uvk"] = (reserve * 1e6, 2)
        figures[f"slope_{range_name}_uvk"] = (slope, 2)
        figures[f"box_{range_name}_mv"] = (box, 3)
    slopes, ptat = span(centre_sweeps)

    for name, (value, digits) in figures.items():
        print(f"{name} = {value:.{digits}f}")
    for range_name in RANGES:
        for kind, step in steps[range_name].items():
            print(f"step_{kind}_{range_name}_uv = {step * 1e6:.2f}")
    print(f"span_pct = {100 * (slopes[31] - slopes[0]) / ptat:.2f}")
    for bit in range(5):
        print(f"bit{bit}_uvk = {(slopes[1 << bit] - slopes[0]) * 1e6:.2f}")


MODES = {"trim": trim, "slope_mismatch": slope_mismatch}


def main(arguments=()):
    return ngspice.bench_main(MODES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
