# LOGBIR model parameters from block simulations, and the model against the transistors

import contextlib
import io
import math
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
OUTPUT_POINTS = 8
OUTPUT_SUPPLY_POINTS = 3
DEGREE = 3
PARAMETERS = "model_parameters.txt"
SWEEPS = "model_sweeps.txt"

# Run the blocks and compare the model with the transistors at the specification's supply ends
# and its middle, besides the corner's own supply, so that the model's supply terms come from
# blocks that carry the real supply paths
SUPPLIES = (1.62, 1.8, 1.98)
COMPARE_CODES = (0, MID_CODE, 31)
MIRROR_CODES = (0, MID_CODE, 31)

# Fit the input pair's slope factor, specific current, trim unit strength and supply terms at
# each temperature, then refine their cubics together in a few steps
PAIR_KEYS = ("pair_slope", "pair_current", "trim_strength", "pair_supply", "trim_supply")
PAIR_REFINEMENTS = 6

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
MIRROR_FIT = 1e-3

# Refuse a block sweep whose input tail moved by more than this from the corner's supply, the
# sign of a bias that fell into another state
BIAS_SHARE = 0.05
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


def block_supplies(vdd):
    # The corner's own supply first, then the others outward from it, so that each block sweep
    # starts from a solution near its own
    supplies = {round(supply, 4) for supply in SUPPLIES} | {round(vdd, 4)}
    return sorted(supplies, key=lambda supply: (abs(supply - vdd), supply))


def millivolts(supply):
    return f"{supply * 1e3:.0f}"


class Blocks:
    # Block decks on the netlist that the sign-off supplies, each biased by the real logbir_bias

    def __init__(self, runner, vdd):
        self.runner = runner
        self.vdd = vdd
        self.supplies = block_supplies(vdd)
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

    def supply(self, supply, code, cool=None):
        # Move the supply and every pin source that follows it
        control = [f"alter vsupply dc={supply:g}"]
        control += [f"alter {source} dc={level:g}" for source, level in code_levels(code, supply).items()]
        if cool is not None:
            control += [f"alter vcool_buffered dc={supply * cool:g}", f"alter vcool_inverted dc={supply * (1 - cool):g}"]
        return control

    def split(self):
        # Diodes, pair split and input tail at each code and supply
        print(f"blocks: diode and input pair at codes {', '.join(map(str, SPLIT_CODES))}, "
              f"supplies {', '.join(f'{supply:g}' for supply in self.supplies)} V", flush=True)
        control = [self.sweep()]
        columns = "v(vd1) v(vd2) i(vsense3) i(vsense4) i(vtail34) v(d4) i(vsense2)"
        for supply in self.supplies:
            for code in SPLIT_CODES:
                control += self.supply(supply, code)
                control += [f"dc temp {LOW:g} {HIGH:g} {STEP:g}", f"wrdata split_{millivolts(supply)}_{code}.txt {columns}"]
        self.deck("split", SPLIT, "\n".join(control))
        names = ["temp-sweep", "v(vd1)", "v(vd2)", "i(vsense3)", "i(vsense4)", "i(vtail34)", "v(d4)", "i(vsense2)"]
        tables = {(supply, code): self.table(f"split_{millivolts(supply)}_{code}.txt", names)
                  for supply in self.supplies for code in SPLIT_CODES}

        # Refuse a supply whose bias fell into another state on the way
        for supply in self.supplies:
            share = tables[(supply, MID_CODE)]["i(vtail34)"] / tables[(self.vdd, MID_CODE)]["i(vtail34)"]
            if np.max(np.abs(share - 1)) > BIAS_SHARE:
                raise MeasureError(f"split: I_T at {supply:g} V differs from {self.vdd:g} V by "
                                   f"{np.max(np.abs(share - 1)) * 100:.1f} %")
        return tables

    def diode(self):
        # Sources and diodes alone, on the real bias
        print("blocks: diode block alone", flush=True)
        columns = ["temp-sweep", "v(vd1)", "v(vd2)", "i(vsense2)"]
        self.deck("diode", "", f"{self.sweep()}dc temp {LOW:g} {HIGH:g} {STEP:g}\nwrdata diode.txt {' '.join(columns[1:])}")
        return self.table("diode.txt", columns)

    def mirror(self):
        # G mirror ratio with x held at the diode's voltage, as the amplifier holds it, at the
        # codes that span M4's current and at each supply
        print(f"blocks: G mirror in both ranges at codes {', '.join(map(str, MIRROR_CODES))}", flush=True)
        circuit = SPLIT.replace("xload vdd d4_load model_mirror_diode\n", "") + """* G mirror with x at d4
xmirror vdd vss d4_load x cool_buffered cool_inverted model_mirror
ehold x_level 0 d4 0 1
vx x_level x 0
vcool_buffered cool_buffered 0 0
vcool_inverted cool_inverted 0 {vdd}
"""
        control = [self.sweep()]
        for supply in self.supplies:
            for code in MIRROR_CODES:
                for cool in (0, 1):
                    control += self.supply(supply, code, cool)
                    control += [f"dc temp {LOW:g} {HIGH:g} {STEP:g}",
                                f"wrdata mirror_{millivolts(supply)}_{code}_{cool}.txt i(vx) i(vsense4)"]
        self.deck("mirror", circuit, "\n".join(control))
        return {(supply, code, cool): self.table(f"mirror_{millivolts(supply)}_{code}_{cool}.txt",
                                                 ["temp-sweep", "i(vx)", "i(vsense4)"])
                for supply in self.supplies for code in MIRROR_CODES for cool in (0, 1)}

    def output(self, ratios):
        # M1/M2 and the output tail, with I2 forced to a share 1 / (1 + r) of the tail and x held
        # at the G mirror diode's voltage, across the pair ratios that the codes reach at the
        # corner's supply and a few of them at the other supplies
        print(f"blocks: output pair at {sum(len(values) for values in ratios.values())} current ratios and supplies "
              f"in both ranges", flush=True)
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
        names = []
        for supply in self.supplies:
            for cool in (0, 1):
                for index, ratio in enumerate(ratios[supply]):
                    name = f"output_{millivolts(supply)}_{cool}_{index}"
                    names.append((supply, cool, name))
                    control += self.supply(supply, MID_CODE) + [
                        f"alter vcool_inverted dc={supply * (1 - cool):g}", f"alter vratio dc={ratio:.6f}",
                        f"dc temp {LOW:g} {HIGH:g} {STEP:g}", f"wrdata {name}.txt v(vref) v(vd2) i(vx) i(vtail12)"]
        self.deck("output", circuit, "\n".join(control))
        tables = {0: [], 1: []}
        for supply, cool, name in names:
            tables[cool].append((supply, self.table(f"{name}.txt", ["temp-sweep", "v(vref)", "v(vd2)", "i(vx)", "i(vtail12)"])))
        return tables

    def table(self, name, columns):
        table = measure.read_table(self.runner.folder / name, columns)
        if len(table["temp-sweep"]) != len(TEMPERATURES) or np.max(np.abs(table["temp-sweep"] - TEMPERATURES)) > 1e-6:
            raise MeasureError(f"{name}: sweep does not run {LOW:g} to {HIGH:g} C in {STEP:g} C steps")
        return table


def gauss_newton(error, start, iterations):
    # Least squares by Gauss-Newton steps on a numerical Jacobian
    p = np.array(start, dtype=float)
    for _ in range(iterations):
        e = error(p)
        jacobian = np.empty((len(e), len(p)))
        for k in range(len(p)):
            q = p.copy()
            q[k] += 1e-7 * max(1.0, abs(p[k]))
            jacobian[:, k] = (error(q) - e) / (q[k] - p[k])
        step, *_ = np.linalg.lstsq(jacobian, -e, rcond=None)
        p = p + step
    return p


class Parameters:
    # Derive each block's parameters and keep them in the order the model reads them

    def __init__(self, vdd, widths):
        self.vdd = vdd
        self.values = {"corner_vdd": [vdd]}
        self.widths = widths

    def diode(self, split):
        table = split[(self.vdd, MID_CODE)]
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

        # Take D2's supply slope as a straight line through every supply that the block ran
        supplies = sorted(supply for supply, code in split if code == MID_CODE)
        if len(supplies) < 2:
            raise MeasureError("diode: the split block ran at one supply, so D2 has no supply slope")
        slopes = np.polyfit(supplies, np.array([split[(supply, MID_CODE)]["v(vd2)"] for supply in supplies]), 1)[0]
        self.values["diode_supply"] = [float(np.mean(slopes))]

        # Logarithm of the diodes' current density ratio
        self.values["ratio"], self.ln_ratio = diode_logarithm(table)

    def width4(self, strength, trim_supply, delta, code):
        # M4's fixed units and the trim units left on, whose drains move against the fixed units'
        three, four, unit = self.widths["pair"]
        return four + strength * (1 + trim_supply * delta) * unit * (31 - code)

    def pair_on_current(self, fitted, delta, code, difference, current4):
        # M3/M4 split from M4's own current, the form that the fits use. The supply terms move
        # M3 and the trim units against M4's fixed units, whose drains sit at other voltages.
        three = self.widths["pair"][0]
        slope, specific, strength, pair_supply, trim_supply = fitted
        width4 = self.width4(strength, trim_supply, delta, code)
        level4 = current4 / (np.exp(specific) * width4)
        return three * (1 + pair_supply * delta) * inversion(pinch(level4) + difference / slope) / (width4 * level4)

    def pair(self, split):
        # Fit the EKV split, with the slope factor n, the specific current per width, the trim
        # units' strength per width against the fixed units, and the supply terms, at each
        # temperature, then refine the cubics of all five over every temperature at once
        points = []
        for supply, code in sorted(split):
            table = split[(supply, code)]
            points.append((supply - self.vdd, code, (table["v(vd1)"] - table["v(vd2)"]) / thermal_voltage(TEMPERATURES),
                           table["i(vsense4)"], table["i(vsense3)"] / table["i(vsense4)"]))
        deltas, codes, differences, currents, ratios = (np.array(column) for column in zip(*points))

        fitted = []
        for index in range(len(TEMPERATURES)):
            def error(p):
                return np.log(self.pair_on_current(p, deltas, codes, differences[:, index], currents[:, index])
                              / ratios[:, index])
            fitted.append(gauss_newton(error, fitted[-1] if fitted else [1.2, -17.5, 0.7, 0.0, 0.0], 60))
        fitted = np.array(fitted)
        t = scaled(TEMPERATURES)
        start = np.concatenate([fit_cubic(t, fitted[:, key]) for key in range(len(PAIR_KEYS))])

        def error(coefficients):
            laws = [cubic(coefficients[key * (DEGREE + 1):(key + 1) * (DEGREE + 1)], t) for key in range(len(PAIR_KEYS))]
            return np.concatenate([np.log(self.pair_on_current(laws, delta, code, difference, current) / ratio)
                                   for delta, code, difference, current, ratio in points])

        coefficients = gauss_newton(error, start, PAIR_REFINEMENTS)
        for key, name in enumerate(PAIR_KEYS):
            self.values[name] = list(coefficients[key * (DEGREE + 1):(key + 1) * (DEGREE + 1)])
        three, four, unit = self.widths["pair"]
        self.values["width"] = [three, four, unit, self.widths["first"], self.widths["second"]]
        print(f"pair: slope factor {fitted[0, 0]:.4f} to {fitted[-1, 0]:.4f}, trim unit strength "
              f"{fitted[0, 2]:.4f} to {fitted[-1, 2]:.4f}, M3 {fitted[0, 3] * 100:+.3f} to {fitted[-1, 3] * 100:+.3f} %/V "
              f"and trim units {fitted[0, 4] * 100:+.3f} to {fitted[-1, 4] * 100:+.3f} %/V against M4", flush=True)

    def bias(self, split):
        # Fit the input tail's current I_T over temperature, supply and its drain cs34, which sits
        # UT v4 below M4's pinch-off voltage and so moves with the code
        t = scaled(TEMPERATURES)
        logarithm = np.log(kelvin_ratio(TEMPERATURES))
        ut = thermal_voltage(TEMPERATURES)
        laws = [cubic(self.values[name], t) for name in PAIR_KEYS]
        designs, targets = [], []
        for (supply, code), table in sorted(split.items()):
            delta = supply - self.vdd
            width4 = self.width4(laws[2], laws[4], delta, code)
            drain = ut * pinch(table["i(vsense4)"] / (np.exp(laws[1]) * width4))
            designs.append(np.vstack([logarithm ** power for power in range(DEGREE + 1)] + [np.full_like(t, delta)]
                                     + [t ** power * drain for power in range(DEGREE + 1)]
                                     + [t ** power * drain ** 2 for power in range(DEGREE + 1)]).T)
            targets.append(np.log(table["i(vtail34)"]))
        coefficients, *_ = np.linalg.lstsq(np.vstack(designs), np.concatenate(targets), rcond=None)
        size = DEGREE + 1
        self.values["bias"] = list(coefficients[:size])
        self.values["bias_supply"] = [float(coefficients[size])]
        self.values["bias_drain"] = list(coefficients[size + 1:2 * size + 1])
        self.values["bias_drain_square"] = list(coefficients[2 * size + 1:])
        total = split[(self.vdd, MID_CODE)]["i(vtail34)"]
        print(f"bias: I_T {total[0] * 1e6:.4f} uA at {LOW:g} C, {float(np.interp(27, TEMPERATURES, total)) * 1e6:.4f} uA "
              f"at 27 C, {total[-1] * 1e6:.4f} uA at {HIGH:g} C, supply {self.values['bias_supply'][0] * 100:.3f} %/V",
              flush=True)

        # Check the split and I_T that the model solves against the block at every code and supply
        worst_split, worst_tail = 0.0, 0.0
        for (supply, code), table in split.items():
            model_split, current4 = self.input_pair(TEMPERATURES, supply, code)
            worst_split = max(worst_split, float(np.max(np.abs(model_split / (table["i(vsense3)"] / table["i(vsense4)"]) - 1))))
            total = current4 * (1 + model_split)
            worst_tail = max(worst_tail, float(np.max(np.abs(total / table["i(vtail34)"] - 1))))
        print(f"pair: largest split error {worst_split * 100:.4f} %, largest I_T error {worst_tail * 100:.4f} %", flush=True)
        if worst_split > SPLIT_FIT:
            raise MeasureError(f"pair split misses the block by {worst_split * 100:.4f} %")
        if worst_tail > TAIL_FIT:
            raise MeasureError(f"input tail fit misses the block by {worst_tail * 100:.4f} %")

    def mirror(self, tables):
        # G against temperature and M4's current, which the code and the supply move. The wide
        # units' current per width follows the inversion level, and the range unit's off switches
        # leak at the hot end.
        t = scaled(TEMPERATURES)
        powers = [t ** power for power in range(DEGREE + 1)]
        self.mirror_mid = {}
        for cool, name in ((0, "ambient"), (1, "cooled")):
            ratios, designs = [], []
            for (supply, code, range_cool), table in sorted(tables.items()):
                if range_cool != cool:
                    continue
                ratios.append(np.abs(table["i(vx)"]) / table["i(vsense4)"])
                level = np.log(MICRO * table["i(vsense4)"])
                designs.append(np.vstack(powers + [power * level for power in powers]).T)
            ratios = np.concatenate(ratios)
            design = np.vstack(designs)
            coefficients, *_ = np.linalg.lstsq(design, ratios, rcond=None)
            self.values[f"mirror_{name}"] = list(coefficients[:DEGREE + 1])
            self.values[f"mirror_level_{name}"] = list(coefficients[DEGREE + 1:])
            worst = float(np.max(np.abs(design @ coefficients / ratios - 1)))
            own = np.abs(tables[(self.vdd, MID_CODE, cool)]["i(vx)"]) / tables[(self.vdd, MID_CODE, cool)]["i(vsense4)"]
            self.mirror_mid[cool] = float(np.interp(27, TEMPERATURES, own))
            print(f"mirror: G {name} {own[0]:.5f} at {LOW:g} C, {own[-1]:.5f} at {HIGH:g} C at code {MID_CODE}, "
                  f"largest fit error {worst * 100:.4f} %", flush=True)
            if worst > MIRROR_FIT:
                raise MeasureError(f"G mirror fit misses the block by {worst * 100:.4f} % in the {name} range")

    def output(self, tables):
        # Fit the pair's difference and the output tail's current over every temperature, current
        # ratio and supply at once, each coefficient a cubic in temperature
        first, second = self.widths["first"], self.widths["second"]
        for cool, name in ((0, "ambient"), (1, "cooled")):
            t, delta, difference, density1, density2, tail = [], [], [], [], [], []
            for supply, table in tables[cool]:
                current2 = table["i(vx)"]
                t.append(scaled(TEMPERATURES))
                delta.append(np.full(len(TEMPERATURES), supply - self.vdd))
                difference.append(table["v(vref)"] - table["v(vd2)"])
                density1.append(MICRO * (table["i(vtail12)"] - current2) / first)
                density2.append(MICRO * current2 / second)
                tail.append(table["i(vtail12)"])
            t, delta, difference, density1, density2, tail = (
                np.concatenate(column) for column in (t, delta, difference, density1, density2, tail))
            powers = [t ** power for power in range(DEGREE + 1)]

            # Square law, mobility reduction and moderate inversion of M1 against M2, and M1's
            # drain on the supply
            terms = [np.ones_like(t), np.sqrt(density1) - np.sqrt(density2), density1 - density2,
                     np.log(density1 / density2), delta]
            design = np.vstack([power * term for term in terms for power in powers] + [delta ** 2]).T
            coefficients, *_ = np.linalg.lstsq(design, difference, rcond=None)
            for index, key in enumerate(("offset", "square", "mobility", "moderate", "drain")):
                self.values[f"{key}_{name}"] = list(coefficients[index * (DEGREE + 1):(index + 1) * (DEGREE + 1)])
            self.values[f"drain_square_{name}"] = [float(coefficients[-1])]

            # Output tail current against M2's current density, which sets cs12, and the supply
            terms = [np.ones_like(t), np.log(density2), np.sqrt(density2), delta]
            design = np.vstack([power * term for term in terms for power in powers]).T
            coefficients, *_ = np.linalg.lstsq(design / tail[:, None], np.ones_like(tail), rcond=None)
            for index, key in enumerate(("tail", "tail_slope", "tail_root", "tail_supply")):
                self.values[f"{key}_{name}"] = list(coefficients[index * (DEGREE + 1):(index + 1) * (DEGREE + 1)])

            # Check the fitted stage against the block
            model_tail = self.tail_current(celsius_of(t), self.vdd + delta, cool, density2)
            worst_tail = float(np.max(np.abs(model_tail / tail - 1)))
            model = self.pair_difference(celsius_of(t), self.vdd + delta, cool, density1, density2)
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

    def input_pair(self, celsius, vdd, code):
        # Solve the split r = I3/I4 and I_T together, since M4's inversion level depends on
        # I4 = I_T / (1 + r) and I_T on cs34
        t = scaled(celsius)
        delta = vdd - self.vdd
        ut = thermal_voltage(celsius)
        slope = cubic(self.values["pair_slope"], t)
        specific = np.exp(cubic(self.values["pair_current"], t))
        width3 = self.widths["pair"][0] * (1 + cubic(self.values["pair_supply"], t) * delta)
        width4 = self.width4(cubic(self.values["trim_strength"], t), cubic(self.values["trim_supply"], t), delta, code)
        difference = ut * cubic(self.values["ratio"], t)
        bias = np.exp(cubic(self.values["bias"], np.log(kelvin_ratio(celsius))) + self.values["bias_supply"][0] * delta)
        drain, drain_square = cubic(self.values["bias_drain"], t), cubic(self.values["bias_drain_square"], t)
        split = width3 / width4
        total = bias
        for _ in range(60):
            level4 = total / (1 + split) / (specific * width4)
            v4 = pinch(level4)
            split = width3 * inversion(v4 + difference / (slope * ut)) / (width4 * level4)
            total = bias * np.exp(drain * ut * v4 + drain_square * (ut * v4) ** 2)
        return split, total / (1 + split)

    def mirror_ratio(self, celsius, cool, current4):
        name = ("ambient", "cooled")[cool]
        t = scaled(celsius)
        return cubic(self.values[f"mirror_{name}"], t) + cubic(self.values[f"mirror_level_{name}"], t) * np.log(MICRO * current4)

    def tail_current(self, celsius, vdd, cool, density2):
        name = ("ambient", "cooled")[cool]
        t = scaled(celsius)
        return (cubic(self.values[f"tail_{name}"], t) + cubic(self.values[f"tail_slope_{name}"], t) * np.log(density2)
                + cubic(self.values[f"tail_root_{name}"], t) * np.sqrt(density2)
                + cubic(self.values[f"tail_supply_{name}"], t) * (vdd - self.vdd))

    def pair_difference(self, celsius, vdd, cool, density1, density2):
        name = ("ambient", "cooled")[cool]
        t = scaled(celsius)
        delta = vdd - self.vdd
        return (cubic(self.values[f"offset_{name}"], t)
                + cubic(self.values[f"square_{name}"], t) * (np.sqrt(density1) - np.sqrt(density2))
                + cubic(self.values[f"mobility_{name}"], t) * (density1 - density2)
                + cubic(self.values[f"moderate_{name}"], t) * np.log(density1 / density2)
                + cubic(self.values[f"drain_{name}"], t) * delta + self.values[f"drain_square_{name}"][0] * delta ** 2)

    def vref(self, celsius, vdd, cool, code):
        celsius = np.asarray(celsius, dtype=float)
        kelvin = kelvin_ratio(celsius)
        law = self.values["diode"]
        vd2 = (law[0] * (1 - kelvin) + law[1] * kelvin - law[2] * thermal_voltage(celsius) * np.log(kelvin)
               + thermal_voltage(celsius) * cubic(self.values["diode_current"], np.log(kelvin))
               + self.values["diode_supply"][0] * (vdd - self.vdd))
        split, current4 = self.input_pair(celsius, vdd, code)
        current2 = self.mirror_ratio(celsius, cool, current4) * current4
        density2 = MICRO * current2 / self.widths["second"]
        density1 = MICRO * (self.tail_current(celsius, vdd, cool, density2) - current2) / self.widths["first"]
        return vd2 + self.pair_difference(celsius, vdd, cool, density1, density2)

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


def output_ratios(split, vdd):
    # Span the pair ratios of codes 0 to 31 over the whole temperature range and every supply,
    # with a margin, densely at the corner's supply and thinly at the others
    low = 0.85 * min(float(np.min(table["i(vsense3)"] / table["i(vsense4)"]))
                     for (supply, code), table in split.items() if code == 0)
    high = 1.2 * max(float(np.max(table["i(vsense3)"] / table["i(vsense4)"]))
                     for (supply, code), table in split.items() if code == 31)
    supplies = sorted({supply for supply, code in split})
    return {supply: list(np.geomspace(low, high, OUTPUT_POINTS if supply == vdd else OUTPUT_SUPPLY_POINTS))
            for supply in supplies}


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


def run_model(folder, parameters, supplies):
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
    return read_sweeps(folder / SWEEPS, supplies)


def read_sweeps(path, supplies):
    # Read the model bench's sweeps, keyed by label, range, code and supply
    if not path.is_file():
        raise MeasureError(f"{path.name}: file missing")
    sweeps, codes, noise_samples, counts = {}, {}, [], {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words[0] == "sweep" and len(words) == 7:
                key = (words[1], int(words[2]), int(words[3]), round(float(words[4]), 4))
                sweeps.setdefault(key, []).append((float(words[5]), float(words[6])))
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
    if set(codes) != {0, 1}:
        raise MeasureError(f"{path.name}: expected a trimmed code for each range, found {len(codes)}")

    # Refuse a missing or extra sweep, so that no code or supply drops out of the comparison
    expected = {("fixed", cool, code, supply) for cool in (0, 1) for code in COMPARE_CODES for supply in supplies}
    expected |= {("trimmed", cool, codes[cool], supply) for cool in (0, 1) for supply in supplies}
    if set(sweeps) != expected:
        missing = sorted(expected - set(sweeps))
        extra = sorted(set(sweeps) - expected)
        raise MeasureError(f"{path.name}: sweeps differ from the comparison's codes and supplies "
                           f"(missing {missing[:3]}, extra {extra[:3]})")
    return sweeps, codes, np.array(noise_samples), counts


def circuit_cases(sweeps):
    # Name each range, code and supply once, with its temperatures, where the trimmed code is
    # also a fixed one
    cases = {}
    for (label, cool, code, supply), points in sweeps.items():
        cases.setdefault((cool, code, supply), [point[0] for point in points])
    return cases


def transistors(sweeps):
    # Sweep the whole circuit once at each range, code and supply that the model's sweeps name
    cases = circuit_cases(sweeps)
    runner = trim.Runner(limit=2 * len(cases))
    results = {}
    for (cool, code, supply), temperatures in sorted(cases.items()):
        range_name = "cooled" if cool else "ambient"
        step = temperatures[1] - temperatures[0]
        name = f"circuit_{range_name}_{code}_{millivolts(supply)}"
        print(f"transistors: {range_name} range at code {code} and {supply:g} V, {temperatures[0]:g} to "
              f"{temperatures[-1]:g} C", flush=True)
        runner.run(name, trim.code_params(cool, code, supply),
                   f"{TOLERANCES}\ndc temp {temperatures[0]:g} {temperatures[-1]:g} {step:g}\nwrdata {name}.txt ref",
                   settle_at=temperatures[0])
        table = runner.table(f"{name}.txt", ["temp-sweep", "ref"])
        if len(table["ref"]) != len(temperatures) or np.max(np.abs(table["temp-sweep"] - temperatures)) > 1e-6:
            raise MeasureError(f"{name}.txt: sweep points differ from the model's")
        results[(cool, code, supply)] = table["ref"]
    return results


def supply():
    text = ngspice.environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd):
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a supply voltage")
    return round(vdd, 4)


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
    mirror = block.mirror()
    output = block.output(output_ratios(split, vdd))

    # Derive the parameters
    parameters = Parameters(vdd, widths)
    parameters.diode(split)
    parameters.pair(split)
    parameters.bias(split)
    parameters.mirror(mirror)
    parameters.output(output)
    parameters.timing(*timing(runner))
    white, flicker, circuit_noise = noise(runner)
    parameters.noise(white, flicker)
    parameters.write(folder / PARAMETERS)

    # Run the model and hold it to its own equations
    sweeps, codes, noise_samples, counts = run_model(folder, folder / PARAMETERS, block.supplies)
    print(f"model: {counts['checks']} checks, {counts['failures']} failures", flush=True)
    if counts["failures"]:
        raise MeasureError(f"the model bench counted {counts['failures']} failures")
    worst_equation = 0.0
    for (label, cool, code, supply_level), points in sweeps.items():
        temperatures = np.array([point[0] for point in points])
        modelled = np.array([point[1] for point in points])
        worst_equation = max(worst_equation, float(np.max(np.abs(
            modelled - parameters.vref(temperatures, supply_level, cool, code)))))
    print(f"model: Verilog against the equations here, largest difference {worst_equation * 1e6:.3f} uV", flush=True)
    if worst_equation > MODEL_AGREEMENT:
        raise MeasureError(f"the Verilog and the equations differ by {worst_equation * 1e6:.3f} uV")
    model_noise = band_noise(noise_samples, 20e-6)
    print(f"model: noise {model_noise * 1e6:.2f} uV rms from 10 Hz to 10 kHz against {circuit_noise * 1e6:.2f} on the transistors", flush=True)
    if abs(model_noise / circuit_noise - 1) > NOISE_AGREEMENT:
        raise MeasureError("the model's noise record misses the transistor density")

    # Compare with the whole circuit at every range, code and supply
    circuit = transistors(sweeps)
    error, worst = 0.0, None
    for (label, cool, code, supply_level), points in sorted(sweeps.items()):
        temperatures = [point[0] for point in points]
        modelled = np.array([point[1] for point in points])
        difference = modelled - circuit[(cool, code, supply_level)]
        index = int(np.argmax(np.abs(difference)))
        if abs(difference[index]) > error:
            error = abs(float(difference[index]))
            worst = f"{'cooled' if cool else 'ambient'} range, code {code}, {supply_level:g} V, {temperatures[index]:g} C"
        print(f"compare: {'cooled' if cool else 'ambient'} range, code {code} ({label}), {supply_level:g} V: largest "
              f"difference {np.max(np.abs(difference)) * 1e3:.4f} mV, "
              f"{' '.join(f'{value * 1e3:+.3f}' for value in difference)}", flush=True)
    print(f"compare: largest difference {error * 1e3:.4f} mV in the {worst}", flush=True)

    # Print the figures
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"code_ambient = {codes[0]}")
    print(f"code_cooled = {codes[1]}")
    print(f"ln_ratio = {parameters.ln_ratio:.4f}")
    print(f"mirror_ambient = {parameters.mirror_mid[0]:.5f}")
    print(f"mirror_cooled = {parameters.mirror_mid[1]:.5f}")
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
