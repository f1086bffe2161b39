# LOGBIR model parameters from block simulations, and the model against the transistors

import contextlib
import io
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import post  # noqa: E402
import small_signal  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "logbir_model.sv"
BENCH = ROOT / "model" / "logbir_model_tb.sv"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
MICRO = 1e6
REFERENCE_KELVIN = 300.15

LOW, HIGH, STEP = -40.0, 85.0, 5.0
TEMPERATURES = np.arange(LOW, HIGH + STEP / 2, STEP)
SPLIT_CODES = (0, 1, 2, 4, 8, 16, 31)
MID_CODE = 16
SUPPLY_STEP = 0.09
OUTPUT_POINTS = 8
DEGREE = 3
PARAMETERS = "model_parameters.txt"
SWEEPS = "model_sweeps.txt"

# Count this runner's ngspice runs: block settle, split, mirror, output, start-up, range step,
# noise settle and noise. The whole-circuit sweeps count on a runner of their own. The diode
# ratio bench runs the block settle and the diode sweep alone.
NGSPICE_RUNS = 8
DIODE_RUNS = 2

# Refuse a block fit worse than these, since the model's budget is 0.5 mV in all
SPLIT_FIT = 5e-4
OUTPUT_FIT = 50e-6
DIODE_FIT = 20e-6
TAIL_FIT = 5e-4
MODEL_AGREEMENT = 2e-6
NOISE_AGREEMENT = 0.25
TOLERANCES = trim.TOLERANCES

DIODE = """xdiode vdd vss pbias vd1 vd2 emitter2 model_diode
vsense2 vd2 emitter2 0
"""

SPLIT = """* Input pair at its code, loaded by the G mirror diode
xsplit vdd vss vd1 vd2 d4 nbias drain3 tail34_return trim4 trim3 trim2 trim1 trim0 model_split
xload vdd d4_load model_mirror_diode
vsense3 vdd drain3 0
vsense4 d4_load d4 0
vtail34 tail34_return 0 0
""" + "".join(f"vtrim{bit} trim{bit} 0 {{vdd*{(MID_CODE >> bit) & 1}}}\n" for bit in range(5))


def bias_circuit():
    # Take the start-up and bias instances from the top level, so the blocks see the real bias
    lines = [line.strip() for line in ngspice.TOP.read_text().splitlines()]
    instances = [line for line in lines if line.split()[:1] in (["xstartup"], ["xbias"])]
    if len(instances) != 2:
        raise MeasureError(f"{ngspice.TOP.name}: expected one xstartup and one xbias line")
    return "\n".join(["* Supply and the real bias", "vsupply vdd 0 dc {vdd}", "vground vss 0 0"] + instances) + "\n" + DIODE


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius) + ZERO_CELSIUS) / CHARGE


def scaled(celsius):
    return (np.asarray(celsius) - 27.0) / 100.0


def kelvin_ratio(celsius):
    return (np.asarray(celsius) + ZERO_CELSIUS) / REFERENCE_KELVIN


def inversion(v):
    return np.log1p(np.exp(v / 2.0)) ** 2


def pinch(level):
    return 2.0 * np.log(np.expm1(np.sqrt(level)))


def cubic(coefficients, x):
    return np.polyval(list(reversed(coefficients)), x)


def fit_cubic(x, y):
    return list(np.polynomial.polynomial.polyfit(x, y, DEGREE))


def diode_logarithm(table):
    # Fit the logarithm of the diodes' current density ratio over temperature and take it at 27 C
    logarithm = (table["v(vd1)"] - table["v(vd2)"]) / thermal_voltage(TEMPERATURES)
    coefficients = fit_cubic(scaled(TEMPERATURES), logarithm)
    value = float(cubic(coefficients, 0.0))
    if not math.isfinite(value):
        raise MeasureError(f"diode: ln of the current density ratio is {value}")
    print(f"diode: ln of the current density ratio {value:.4f} at 27 C "
          f"({logarithm.min():.4f} to {logarithm.max():.4f})", flush=True)
    return coefficients, value


def code_levels(code, vdd):
    return {f"vtrim{bit}": vdd * ((code >> bit) & 1) for bit in range(5)}


class Blocks:
    # Block decks on the netlist that the sign-off supplies, each biased by the real logbir_bias

    def __init__(self, runner, vdd):
        self.runner = runner
        self.vdd = vdd
        self.core = blocks.read_core(runner.netlist)
        self.definitions = "\n".join([
            blocks.diode_block(self.core), blocks.split_block(self.core), blocks.mirror_diode(self.core),
            blocks.mirror_block(self.core), blocks.output_block(self.core)])
        self.state = None
        self.bias = bias_circuit()

    def deck(self, name, circuit, control):
        text = self.definitions + "\n" + self.bias + circuit
        if self.state:
            text += f"\n.include {self.state}"
        self.runner.run(name, self.runner.deck(f"LOGBIR model {name}", text, {}, control))

    def settle(self, circuit=SPLIT):
        # Settle the bias at the cold end once and seed every block's sweep from it, because the
        # bias's own operating-point search is slow and can fall into the dead state
        print("blocks: settling the bias at -40 C", flush=True)
        text = self.definitions + "\n" + self.bias + circuit
        self.state = self.runner.seed("blocks", self.runner.deck(
            "LOGBIR model blocks settle", text, {},
            f"option temp={LOW:g}\noption method=gear\ntran 1u 600u 0 5u\nwrnodev blocks_state.txt"))

    def sweep(self):
        return f"{TOLERANCES}\nset wr_singlescale\nset wr_vecnames\n"

    def split(self):
        # Diodes, pair split and input tail at each code, and at code 16 with the supply raised
        print(f"blocks: diode and input pair at codes {', '.join(map(str, SPLIT_CODES))}", flush=True)
        control = [self.sweep()]
        columns = "v(vd1) v(vd2) i(vsense3) i(vsense4) i(vtail34) v(d4) i(vsense2)"
        for code in SPLIT_CODES:
            control += [f"alter {source} dc={level:g}" for source, level in code_levels(code, self.vdd).items()]
            control += [f"dc temp {LOW:g} {HIGH:g} {STEP:g}", f"wrdata split_{code}.txt {columns}"]
        control += [f"alter {source} dc={level:g}" for source, level in code_levels(MID_CODE, self.vdd + SUPPLY_STEP).items()]
        control += [f"alter vsupply dc={self.vdd + SUPPLY_STEP:g}", f"dc temp {LOW:g} {HIGH:g} {STEP:g}",
                    f"wrdata split_supply.txt {columns}"]
        self.deck("split", SPLIT, "\n".join(control))
        tables = {}
        names = ["temp-sweep", "v(vd1)", "v(vd2)", "i(vsense3)", "i(vsense4)", "i(vtail34)", "v(d4)", "i(vsense2)"]
        for key in list(SPLIT_CODES) + ["supply"]:
            table = self.table(f"split_{key}.txt", names)
            tables[key] = table
        return tables

    def diode(self):
        # Sources and diodes alone, on the real bias
        print("blocks: diode block alone", flush=True)
        columns = ["temp-sweep", "v(vd1)", "v(vd2)", "i(vsense2)"]
        self.deck("diode", "", f"{self.sweep()}dc temp {LOW:g} {HIGH:g} {STEP:g}\nwrdata diode.txt {' '.join(columns[1:])}")
        return self.table("diode.txt", columns)

    def mirror(self):
        # G mirror ratio with x held at the diode's voltage, as the amplifier holds it
        print("blocks: G mirror in both ranges", flush=True)
        circuit = SPLIT.replace("xload vdd d4_load model_mirror_diode\n", "") + """* G mirror with x at d4
xmirror vdd vss d4_load x cool_buffered cool_inverted model_mirror
ehold x_level 0 d4 0 1
vx x_level x 0
vcool_buffered cool_buffered 0 0
vcool_inverted cool_inverted 0 {vdd}
"""
        control = [self.sweep()]
        for cool in (0, 1):
            control += [f"alter vcool_buffered dc={self.vdd * cool:g}", f"alter vcool_inverted dc={self.vdd * (1 - cool):g}",
                        f"dc temp {LOW:g} {HIGH:g} {STEP:g}", f"wrdata mirror_{cool}.txt i(vx) i(vsense4)"]
        self.deck("mirror", circuit, "\n".join(control))
        ratios = {}
        for cool in (0, 1):
            table = self.table(f"mirror_{cool}.txt", ["temp-sweep", "i(vx)", "i(vsense4)"])
            ratios[cool] = np.abs(table["i(vx)"]) / table["i(vsense4)"]
        return ratios

    def output(self, ratios):
        # M1/M2 and the output tail, with I2 forced to a share 1 / (1 + r) of the tail and x held
        # at the G mirror diode's voltage, across the pair ratios that the codes reach
        print(f"blocks: output pair at {len(ratios)} current ratios in both ranges", flush=True)
        circuit = SPLIT + """* Output pair with I2 held by an ideal loop on Vref, the bench's own instrument
xout vdd vss vref vd2 x nbias cool_inverted tail12_return model_output
ehold x_level 0 d4 0 1
vx x_level x 0
vtail12 tail12_return 0 0
vcool_inverted cool_inverted 0 {vdd}
vratio ratio 0 3
bref vref 0 v = 0.9 + 1e7*(i(vx) - i(vtail12)/(1+v(ratio)))
"""
        control = [self.sweep()]
        for cool in (0, 1):
            for index, ratio in enumerate(ratios):
                control += [f"alter vcool_inverted dc={self.vdd * (1 - cool):g}", f"alter vratio dc={ratio:.6f}",
                            f"dc temp {LOW:g} {HIGH:g} {STEP:g}",
                            f"wrdata output_{cool}_{index}.txt v(vref) v(vd2) i(vx) i(vtail12)"]
        self.deck("output", circuit, "\n".join(control))
        tables = {}
        for cool in (0, 1):
            tables[cool] = [self.table(f"output_{cool}_{index}.txt", ["temp-sweep", "v(vref)", "v(vd2)", "i(vx)", "i(vtail12)"])
                            for index in range(len(ratios))]
        return tables

    def table(self, name, columns):
        table = measure.read_table(self.runner.folder / name, columns)
        if len(table["temp-sweep"]) != len(TEMPERATURES) or np.max(np.abs(table["temp-sweep"] - TEMPERATURES)) > 1e-6:
            raise MeasureError(f"{name}: sweep does not run {LOW:g} to {HIGH:g} C in {STEP:g} C steps")
        return table


class Parameters:
    # Derive each block's parameters and keep them in the order the model reads them

    def __init__(self, vdd, widths):
        self.vdd = vdd
        self.values = {"corner_vdd": [vdd]}
        self.widths = widths

    def diode(self, split):
        table = split[MID_CODE]
        kelvin = kelvin_ratio(TEMPERATURES)
        ut = thermal_voltage(TEMPERATURES)
        vd2 = table["v(vd2)"]

        # D2's current, a copy of the bias
        current = table["i(vsense2)"]
        self.values["diode_current"] = fit_cubic(np.log(kelvin), np.log(current / float(np.interp(27, TEMPERATURES, current))))

        # Diode law VD2 = VG0 (1 - T/T0) + VD0 T/T0 - eta UT ln(T/T0) + UT ln(I(T)/I(T0))
        bias_term = ut * cubic(self.values["diode_current"], np.log(kelvin))
        design = np.vstack([1 - kelvin, kelvin, -ut * np.log(kelvin)]).T
        law, *_ = np.linalg.lstsq(design, vd2 - bias_term, rcond=None)
        residual = np.max(np.abs(design @ law + bias_term - vd2))
        print(f"diode: VG0 {law[0]:.5f} V, VD2 at 27 C {law[1]:.5f} V, XTI {law[2]:.4f}, current power law "
              f"{self.values['diode_current'][1]:.4f}, "
              f"largest residual {residual * 1e6:.2f} uV", flush=True)
        if residual > DIODE_FIT:
            raise MeasureError(f"diode law misses the block by {residual * 1e6:.2f} uV")
        self.values["diode"] = list(law)
        self.values["diode_supply"] = [float(np.mean((split["supply"]["v(vd2)"] - vd2) / SUPPLY_STEP))]

        # Logarithm of the diodes' current density ratio
        self.values["ratio"], self.ln_ratio = diode_logarithm(table)

    def bias(self, split):
        total = split[MID_CODE]["i(vtail34)"]
        self.values["bias"] = fit_cubic(np.log(kelvin_ratio(TEMPERATURES)), np.log(total))
        supply = split["supply"]["i(vtail34)"]
        self.values["bias_supply"] = [float(np.mean((supply / total - 1) / SUPPLY_STEP))]
        print(f"bias: I_T {total[0] * 1e6:.4f} uA at {LOW:g} C, {float(np.interp(27, TEMPERATURES, total)) * 1e6:.4f} uA "
              f"at 27 C, {total[-1] * 1e6:.4f} uA at {HIGH:g} C, power law {self.values['bias'][1]:.4f}, "
              f"supply {self.values['bias_supply'][0] * 100:.3f} %/V", flush=True)

    def pair(self, split):
        # Fit the EKV split, with the slope factor n, the specific current per width and the
        # trim units' strength per width against the fixed units, at each temperature
        three, four, unit = self.widths["pair"]
        codes = np.array(SPLIT_CODES)
        fitted = []
        for index, celsius in enumerate(TEMPERATURES):
            ut = float(thermal_voltage(celsius))
            difference = np.array([(split[code]["v(vd1)"][index] - split[code]["v(vd2)"][index]) / ut for code in codes])
            current4 = np.array([split[code]["i(vsense4)"][index] for code in codes])
            ratio = np.array([split[code]["i(vsense3)"][index] / split[code]["i(vsense4)"][index] for code in codes])

            def error(p):
                width4 = four + p[2] * unit * (31 - codes)
                level4 = current4 / (math.exp(p[1]) * width4)
                v4 = pinch(level4)
                return np.log(three * inversion(v4 + difference / p[0]) / (width4 * inversion(v4)) / ratio)

            p = np.array(fitted[-1] if fitted else [1.2, -17.5, 0.7])
            for _ in range(60):
                e = error(p)
                jacobian = np.empty((len(codes), 3))
                for k in range(3):
                    q = p.copy()
                    q[k] += 1e-6
                    jacobian[:, k] = (error(q) - e) / 1e-6
                step, *_ = np.linalg.lstsq(jacobian, -e, rcond=None)
                p = p + step
            fitted.append(p)
        fitted = np.array(fitted)
        t = scaled(TEMPERATURES)
        self.values["pair_slope"] = fit_cubic(t, fitted[:, 0])
        self.values["pair_current"] = fit_cubic(t, fitted[:, 1])
        self.values["trim_strength"] = fit_cubic(t, fitted[:, 2])
        self.values["width"] = [three, four, unit, self.widths["first"], self.widths["second"]]
        print(f"pair: slope factor {fitted[0, 0]:.4f} to {fitted[-1, 0]:.4f}, trim unit strength "
              f"{fitted[0, 2]:.4f} to {fitted[-1, 2]:.4f}", flush=True)

        # Check the fitted split against the block at every code and temperature
        worst = 0.0
        for code in SPLIT_CODES:
            ratio = split[code]["i(vsense3)"] / split[code]["i(vsense4)"]
            model = self.pair_ratio(TEMPERATURES, self.vdd, code)
            worst = max(worst, float(np.max(np.abs(model / ratio - 1))))
        print(f"pair: largest split error {worst * 100:.4f} %", flush=True)
        if worst > SPLIT_FIT:
            raise MeasureError(f"pair split misses the block by {worst * 100:.4f} %")

    def mirror(self, ratios):
        # The range unit's off switches leak at the hot end, so G is a law of temperature
        for cool, name in ((0, "ambient"), (1, "cooled")):
            self.values[f"mirror_{name}"] = fit_cubic(scaled(TEMPERATURES), ratios[cool])
            print(f"mirror: G {name} {ratios[cool][0]:.5f} at {LOW:g} C, {ratios[cool][-1]:.5f} at {HIGH:g} C", flush=True)

    def output(self, tables):
        # Fit the pair's difference and the output tail's current over every temperature and
        # current ratio at once, each coefficient a cubic in temperature
        first, second = self.widths["first"], self.widths["second"]
        for cool, name in ((0, "ambient"), (1, "cooled")):
            t, difference, density1, density2, tail = [], [], [], [], []
            for table in tables[cool]:
                current2 = table["i(vx)"]
                t.append(scaled(TEMPERATURES))
                difference.append(table["v(vref)"] - table["v(vd2)"])
                density1.append(MICRO * (table["i(vtail12)"] - current2) / first)
                density2.append(MICRO * current2 / second)
                tail.append(table["i(vtail12)"])
            t, difference, density1, density2, tail = (np.concatenate(column) for column in (t, difference, density1, density2, tail))
            powers = [t ** power for power in range(DEGREE + 1)]

            # Square law, mobility reduction and moderate inversion of M1 against M2
            terms = [np.ones_like(t), np.sqrt(density1) - np.sqrt(density2), density1 - density2, np.log(density1 / density2)]
            design = np.vstack([power * term for term in terms for power in powers]).T
            coefficients, *_ = np.linalg.lstsq(design, difference, rcond=None)
            for index, key in enumerate(("offset", "square", "mobility", "moderate")):
                self.values[f"{key}_{name}"] = list(coefficients[index * (DEGREE + 1):(index + 1) * (DEGREE + 1)])

            # Output tail current against M2's current density, which sets cs12
            terms = [np.ones_like(t), np.log(density2), np.sqrt(density2)]
            design = np.vstack([power * term for term in terms for power in powers]).T
            coefficients, *_ = np.linalg.lstsq(design / tail[:, None], np.ones_like(tail), rcond=None)
            for index, key in enumerate(("tail", "tail_slope", "tail_root")):
                self.values[f"{key}_{name}"] = list(coefficients[index * (DEGREE + 1):(index + 1) * (DEGREE + 1)])

            # Check the fitted stage against the block
            model_tail = self.tail_current(celsius_of(t), self.vdd, cool, density2)
            worst_tail = float(np.max(np.abs(model_tail / tail - 1)))
            model = self.pair_difference(celsius_of(t), cool, density1, density2)
            worst_difference = float(np.max(np.abs(model - difference)))
            print(f"output: {name} square-law factor {cubic(self.values['square_' + name], scaled(LOW)):.5f} to "
                  f"{cubic(self.values['square_' + name], scaled(HIGH)):.5f} V per square root of uA/um, "
                  f"largest difference error {worst_difference * 1e6:.2f} uV, largest tail error {worst_tail * 100:.4f} %",
                  flush=True)
            if worst_difference > OUTPUT_FIT:
                raise MeasureError(f"output pair fit misses the block by {worst_difference * 1e6:.2f} uV in the {name} range")
            if worst_tail > TAIL_FIT:
                raise MeasureError(f"output tail fit misses the block by {worst_tail * 100:.4f} % in the {name} range")

    def timing(self, powerup, settle_range, step):
        self.values["settle"] = [powerup, settle_range]
        self.values["range_step"] = [abs(step)]

    def noise(self, white, flicker):
        self.values["noise"] = [white, flicker]

    # The model's equations, written again here to check the fits and the Verilog

    def bias_current(self, celsius, vdd):
        return np.exp(cubic(self.values["bias"], np.log(kelvin_ratio(celsius)))) * (1 + self.values["bias_supply"][0] * (vdd - self.vdd))

    def pair_ratio(self, celsius, vdd, code):
        t = scaled(celsius)
        three, four, unit = self.values["width"][:3]
        slope = cubic(self.values["pair_slope"], t)
        specific = np.exp(cubic(self.values["pair_current"], t))
        width4 = four + cubic(self.values["trim_strength"], t) * unit * (31 - code)
        total = self.bias_current(celsius, vdd)
        difference = thermal_voltage(celsius) * cubic(self.values["ratio"], t)
        split = three / width4
        for _ in range(60):
            level4 = total / (1 + split) / (specific * width4)
            v4 = pinch(level4)
            split = three * inversion(v4 + difference / (slope * thermal_voltage(celsius))) / (width4 * level4)
        return split

    def tail_current(self, celsius, vdd, cool, density2):
        name = ("ambient", "cooled")[cool]
        t = scaled(celsius)
        return ((cubic(self.values[f"tail_{name}"], t) + cubic(self.values[f"tail_slope_{name}"], t) * np.log(density2)
                 + cubic(self.values[f"tail_root_{name}"], t) * np.sqrt(density2))
                * (1 + self.values["bias_supply"][0] * (vdd - self.vdd)))

    def pair_difference(self, celsius, cool, density1, density2):
        name = ("ambient", "cooled")[cool]
        t = scaled(celsius)
        return (cubic(self.values[f"offset_{name}"], t)
                + cubic(self.values[f"square_{name}"], t) * (np.sqrt(density1) - np.sqrt(density2))
                + cubic(self.values[f"mobility_{name}"], t) * (density1 - density2)
                + cubic(self.values[f"moderate_{name}"], t) * np.log(density1 / density2))

    def vref(self, celsius, vdd, cool, code):
        celsius = np.asarray(celsius, dtype=float)
        kelvin = kelvin_ratio(celsius)
        law = self.values["diode"]
        vd2 = (law[0] * (1 - kelvin) + law[1] * kelvin - law[2] * thermal_voltage(celsius) * np.log(kelvin)
               + thermal_voltage(celsius) * cubic(self.values["diode_current"], np.log(kelvin))
               + self.values["diode_supply"][0] * (vdd - self.vdd))
        split = self.pair_ratio(celsius, vdd, code)
        mirror = cubic(self.values[f"mirror_{('ambient', 'cooled')[cool]}"], scaled(celsius))
        current2 = mirror * self.bias_current(celsius, vdd) / (1 + split)
        density2 = MICRO * current2 / self.widths["second"]
        density1 = MICRO * (self.tail_current(celsius, vdd, cool, density2) - current2) / self.widths["first"]
        return vd2 + self.pair_difference(celsius, cool, density1, density2)

    def write(self, path):
        lines = []
        for name, values in self.values.items():
            for index, value in enumerate(values):
                if not math.isfinite(value):
                    raise MeasureError(f"parameter {name} {index} is {value}")
                lines.append(f"{name} {index} {value:.12e}")
        Path(path).write_text("\n".join(lines) + "\n")
        print(f"wrote {len(lines)} parameters to {Path(path).name}", flush=True)


def celsius_of(t):
    # Undo the scaling of temperature
    return 27.0 + 100.0 * np.asarray(t)


def output_ratios(split):
    # Span the pair ratios of codes 0 to 31 over the whole temperature range, with a margin
    ratios = [split[code]["i(vsense3)"] / split[code]["i(vsense4)"] for code in (0, 31)]
    low = 0.85 * float(np.min(ratios[0]))
    high = 1.2 * float(np.max(ratios[1]))
    return list(np.geomspace(low, high, OUTPUT_POINTS))


def quiet(function, *arguments):
    # Run a post.py figure routine and keep its printed figures out of this bench's own
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        function(*arguments)
    figures = {}
    for line in text.getvalue().splitlines():
        match = measure.FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def timing(runner):
    # Take the power-up and range-step settling from the transistor benches of this corner
    print("timing: power-up and range step on the transistors", flush=True)
    circuit, control = ngspice.split_deck(ROOT / "bench" / "startup.spice")
    runner.run("startup", runner.deck("LOGBIR model start-up", circuit, {"cool": 0}, control))
    started = quiet(post.startup, runner.folder)
    if started.get("started") != 1 or "settle_us" not in started:
        raise MeasureError("the power-up did not start, so the model has no power-up time")
    circuit, control = ngspice.split_deck(ROOT / "bench" / "range_step.spice")
    runner.run("range_step", runner.deck("LOGBIR model range step", circuit, {}, control))
    step = quiet(post.range_step, runner.folder)
    for key in ("settle_us", "step_mv"):
        if key not in step:
            raise MeasureError(f"range step gave no {key}")
    print(f"timing: power-up {started['settle_us']:.2f} us, range step {step['step_mv']:.3f} mV "
          f"settling in {step['settle_us']:.2f} us", flush=True)
    return started["settle_us"], step["settle_us"], step["step_mv"] * 1e-3


def noise(runner):
    # Fit white and flicker density to the transistor .noise at code 16, ambient range
    print("noise: .noise on the transistors", flush=True)
    small_signal.settled_run(runner, "noise", {"cool": 0})
    spectrum = measure.read_table(runner.folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
    frequency = spectrum["frequency"]
    density = spectrum["onoise_spectrum"] ** 2
    design = np.vstack([np.ones_like(frequency), 1 / frequency]).T
    (white, flicker), *_ = np.linalg.lstsq(design / density[:, None], np.ones_like(density), rcond=None)
    if white < 0 or flicker < 0:
        raise MeasureError(f"noise fit gave a negative part (white {white:.3e}, flicker {flicker:.3e})")
    total = measure.noise_integral(frequency, spectrum["onoise_spectrum"])
    fitted = math.sqrt(white * (frequency[-1] - frequency[0]) + flicker * math.log(frequency[-1] / frequency[0]))
    print(f"noise: white {math.sqrt(white) * 1e9:.2f} nV/rtHz, flicker {math.sqrt(flicker) * 1e6:.3f} uV at 1 Hz; "
          f"{total * 1e6:.2f} uV rms from 10 Hz to 10 kHz, {fitted * 1e6:.2f} uV rms from the fit", flush=True)
    return white, flicker, total


def band_noise(samples, step, low=10.0, high=10e3):
    # Integrate a record's periodogram over the band
    samples = np.asarray(samples) - np.mean(samples)
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(len(samples)))) ** 2
    spectrum *= 2 * step / np.sum(np.hanning(len(samples)) ** 2)
    frequency = np.fft.rfftfreq(len(samples), step)
    band = (frequency >= low) & (frequency <= high)
    return math.sqrt(np.sum(spectrum[band]) * (frequency[1] - frequency[0]))


def run_model(folder, parameters):
    # Compile the model and its bench in Icarus Verilog and run it
    print("model: Icarus Verilog", flush=True)
    image = folder / "model.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), str(MODEL), str(BENCH)]
    run_command = ["vvp", "-n", str(image), f"+logbir_parameters={parameters}", f"+logbir_sweeps={folder / SWEEPS}"]
    for command in (compile_command, run_command):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not on the PATH") from None
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        for line in (result.stdout + result.stderr).splitlines():
            print(f"  {line}", flush=True)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} failed (exit {result.returncode})")
    return read_sweeps(folder / SWEEPS)


def read_sweeps(path):
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing")
    sweeps, codes, noise_samples, counts = {}, {}, [], {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words[0] == "sweep" and len(words) == 6:
                key = (words[1], int(words[2]), int(words[3]))
                sweeps.setdefault(key, []).append((float(words[4]), float(words[5])))
            elif words[0] == "code" and len(words) == 3:
                codes[int(words[1])] = int(words[2])
            elif words[0] == "noise" and len(words) == 2:
                noise_samples.append(float(words[1]))
            elif words[0] in ("checks", "failures") and len(words) == 2:
                counts[words[0]] = int(words[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path.name}: line {number} is not understood ({line.strip()!r})") from None
        if words[0] in ("sweep", "noise") and not all(math.isfinite(float(word)) for word in words[-1:]):
            raise MeasureError(f"{path.name}: line {number} is not finite")
    for key in ("checks", "failures"):
        if key not in counts:
            raise MeasureError(f"{path.name}: no {key} count, so the model bench did not finish")
    if set(codes) != {0, 1} or len(sweeps) != 4:
        raise MeasureError(f"{path.name}: expected a code and two sweeps per range, found {len(codes)} codes and {len(sweeps)} sweeps")
    return sweeps, codes, np.array(noise_samples), counts


def transistors(folder, sweeps):
    # Sweep the whole circuit at each range's codes and temperatures
    runner = trim.Runner(limit=2 * len(sweeps))
    results = {}
    for (label, cool, code), points in sorted(sweeps.items()):
        range_name = "cooled" if cool else "ambient"
        temperatures = [point[0] for point in points]
        step = temperatures[1] - temperatures[0]
        name = f"circuit_{range_name}_{label}"
        print(f"transistors: {range_name} range at code {code}, {temperatures[0]:g} to {temperatures[-1]:g} C", flush=True)
        runner.run(name, trim.code_params(cool, code),
                   f"{TOLERANCES}\ndc temp {temperatures[0]:g} {temperatures[-1]:g} {step:g}\nwrdata {name}.txt ref",
                   settle_at=temperatures[0])
        table = runner.table(f"{name}.txt", ["temp-sweep", "ref"])
        if len(table["ref"]) != len(points) or np.max(np.abs(table["temp-sweep"] - temperatures)) > 1e-6:
            raise MeasureError(f"{name}.txt: sweep points differ from the model's")
        results[(label, cool, code)] = table["ref"]
    return results


def supply():
    text = ngspice.environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd):
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a supply voltage")
    return vdd


def model():
    vdd = supply()
    runner = ngspice.Runner(NGSPICE_RUNS)
    folder = runner.folder

    # Simulate the blocks
    block = Blocks(runner, vdd)
    core = block.core
    first, second = blocks.output_widths(core)
    widths = {"pair": blocks.pair_widths(core), "first": first, "second": second}
    block.settle()
    split = block.split()
    ratios = block.mirror()
    output = block.output(output_ratios(split))

    # Derive the parameters
    parameters = Parameters(vdd, widths)
    parameters.diode(split)
    parameters.bias(split)
    parameters.pair(split)
    parameters.mirror(ratios)
    parameters.output(output)
    parameters.timing(*timing(runner))
    white, flicker, circuit_noise = noise(runner)
    parameters.noise(white, flicker)
    parameters.write(folder / PARAMETERS)

    # Run the model and hold it to its own equations
    sweeps, codes, noise_samples, counts = run_model(folder, folder / PARAMETERS)
    print(f"model: {counts['checks']} checks, {counts['failures']} failures", flush=True)
    if counts["failures"]:
        raise MeasureError(f"the model bench counted {counts['failures']} failures")
    worst_equation = 0.0
    for (label, cool, code), points in sweeps.items():
        temperatures = np.array([point[0] for point in points])
        modelled = np.array([point[1] for point in points])
        worst_equation = max(worst_equation, float(np.max(np.abs(modelled - parameters.vref(temperatures, vdd, cool, code)))))
    print(f"model: Verilog against the equations here, largest difference {worst_equation * 1e6:.3f} uV", flush=True)
    if worst_equation > MODEL_AGREEMENT:
        raise MeasureError(f"the Verilog and the equations differ by {worst_equation * 1e6:.3f} uV")
    model_noise = band_noise(noise_samples, 20e-6)
    print(f"model: noise {model_noise * 1e6:.2f} uV rms from 10 Hz to 10 kHz against {circuit_noise * 1e6:.2f} on the transistors", flush=True)
    if abs(model_noise / circuit_noise - 1) > NOISE_AGREEMENT:
        raise MeasureError("the model's noise record misses the transistor density")

    # Compare with the whole circuit
    circuit = transistors(folder, sweeps)
    error = 0.0
    for key, points in sorted(sweeps.items()):
        label, cool, code = key
        modelled = np.array([point[1] for point in points])
        difference = modelled - circuit[key]
        error = max(error, float(np.max(np.abs(difference))))
        print(f"compare: {'cooled' if cool else 'ambient'} range, code {code} ({label}): largest difference "
              f"{np.max(np.abs(difference)) * 1e3:.4f} mV, {' '.join(f'{value * 1e3:+.3f}' for value in difference)}", flush=True)

    # Print the figures
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"code_ambient = {codes[0]}")
    print(f"code_cooled = {codes[1]}")
    print(f"ln_ratio = {parameters.ln_ratio:.4f}")
    print(f"mirror_ambient = {cubic(parameters.values['mirror_ambient'], 0.0):.5f}")
    print(f"mirror_cooled = {cubic(parameters.values['mirror_cooled'], 0.0):.5f}")
    print(f"settle_powerup_us = {parameters.values['settle'][0]:.2f}")
    print(f"settle_range_us = {parameters.values['settle'][1]:.2f}")
    print(f"noise_model_uvrms = {model_noise * 1e6:.2f}")


def diode_ratio():
    # Sweep the diode block alone and print its current density ratio
    vdd = supply()
    runner = ngspice.Runner(DIODE_RUNS)
    block = Blocks(runner, vdd)
    block.settle(circuit="")
    _, value = diode_logarithm(block.diode())
    print(f"ln_ratio = {value:.4f}")


MODES = {"model": model, "diode_ratio": diode_ratio}


def main(arguments=()):
    return ngspice.bench_main(MODES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
