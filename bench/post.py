# LOGBIR bench figures from a deck's written data

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BAND = 1e-3
SETTLED_FROM = 1.5e-3
REF_DRIFT = 50e-6
BIAS_DRIFT = 1e-9
INJECT_DRIFT = 50e-12
OP_AGREEMENT = 0.1e-3
NOISE_AGREEMENT = 0.02
UNAIDED_REF = 1e-3
UNAIDED_BIAS = 1e-2

# Supply steps, and the tail of each step's window that must be still
SUPPLY_LOW = 1.62
SUPPLY_HIGH = 1.98
SUPPLY_TOLERANCE = 1e-4
STEP_TAIL = 20e-6

# A dead bias carries picoamperes and leaves Vref near VD2 or below. A live one carries
# about I_B = 0.5 uA with Vref above 1.05 V at every corner, so these floors tell them apart.
BIAS_FLOOR = 0.1e-6
REF_FLOOR = 0.9
BIAS_BAND = 1e-2

# Supply rejection is held from 10 Hz to 10 MHz
PSRR_BAND = (10.0, 10e6)

NREF = "@m.xdut.xbias.xnref.msky130_fd_pr__nfet_01v8[id]"
INJECT = "@m.xdut.xstartup.xinject.msky130_fd_pr__pfet_01v8"
M2_VDSAT = "@m.xreplica_m2.msky130_fd_pr__nfet_05v0_nvt[vdsat]"
TAIL12_VDSAT = "@m.xreplica_tail12.msky130_fd_pr__nfet_01v8[vdsat]"
TAIL34_VDSAT = "@m.xreplica_tail34.msky130_fd_pr__nfet_01v8[vdsat]"
TOP = "xdut."
CORE = "xdut.xcore."


def show(name, value, digits):
    print(f"{name} = {value:.{digits}f}")


def table(folder, name, columns):
    data = measure.read_table(folder / name, columns)
    first = next(iter(data.values()))
    print(f"read {len(first)} points from {name}")
    return data


def settled(folder, name, limits):
    # Return the tail means of a long settle, refusing any column that still drifts.
    data = table(folder, name, ["time"] + list(limits))
    values = {}
    for column, limit in limits.items():
        try:
            values[column] = measure.final_value(data["time"], data[column], SETTLED_FROM, limit)
        except MeasureError as error:
            raise MeasureError(f"{name}: {column}: {error}") from None
    return values


def check_operating_point(folder, stem):
    final = settled(folder, f"{stem}_settle.txt", {"ref": REF_DRIFT})["ref"]
    point = measure.read_assignments(folder / f"{stem}_op.txt")
    if "op_ref" not in point:
        raise MeasureError(f"{stem}_op.txt: no op_ref")
    difference = point["op_ref"] - final
    print(f"operating point {point['op_ref']:.6f} V against settled transient {final:.6f} V")
    if abs(difference) > OP_AGREEMENT:
        raise MeasureError(f"operating point differs from the settled transient by {difference * 1e3:.3f} mV")


def start_figures(folder, stem):
    # Call a run that ends below the floors dead before asking whether it has settled
    run = table(folder, f"{stem}_final.txt", ["time", "ref", NREF])
    stop = run["time"][-1]
    ref_tail = measure.window_mean(run["time"], run["ref"], SETTLED_FROM, stop)
    bias_tail = measure.window_mean(run["time"], run[NREF], SETTLED_FROM, stop)
    if ref_tail < REF_FLOOR or bias_tail < BIAS_FLOOR:
        print(f"no start-up: after {stop * 1e3:.1f} ms vref {ref_tail:.6f} V, bias {bias_tail * 1e6:.4f} uA")
        return False, None, None

    final = settled(folder, f"{stem}_final.txt", {"ref": REF_DRIFT, NREF: BIAS_DRIFT})
    window = table(folder, f"{stem}.txt", ["time", "ref", NREF])
    time = window["time"]
    stop = time[-1]
    ref_end = measure.window_mean(time, window["ref"], stop - 10e-6, stop)
    bias_end = measure.window_mean(time, window[NREF], stop - 10e-6, stop)
    started = (measure.established(ref_end, final["ref"], BAND, REF_FLOOR)
               and measure.established(bias_end, final[NREF], BIAS_BAND, BIAS_FLOOR))
    print(f"final vref {final['ref']:.6f} V, bias {final[NREF] * 1e6:.4f} uA; "
          f"at {stop * 1e6:.0f} us vref {ref_end:.6f} V, bias {bias_end * 1e6:.4f} uA")
    return started, final, window


# Benches

def op(folder):
    nets = {net: CORE + net for net in ("vd1", "vd2", "cs34", "cs12")}
    nets.update({net: TOP + net for net in ("x", "d4")})
    columns = ["time", "ref", "vsense#branch"] + list(nets.values()) + [M2_VDSAT, TAIL12_VDSAT, TAIL34_VDSAT]
    data = table(folder, "op.txt", columns)
    time = data["time"]
    start, stop = 0.9e-3, 1.0e-3
    try:
        measure.final_value(time, data["ref"], start, REF_DRIFT)
    except MeasureError as error:
        raise MeasureError(f"op.txt: ref: {error}") from None
    show("vref", measure.window_mean(time, data["ref"], start, stop), 6)
    show("idd_ua", measure.window_mean(time, data["vsense#branch"], start, stop) * 1e6, 3)
    for net in ("cs12", "cs34", "x", "d4", "vd1", "vd2"):
        show(net, measure.window_mean(time, data[nets[net]], start, stop), 4)

    # Take each margin as Vds less the replica's vdsat
    margins = {
        "vds2_margin": measure.saturation_margin(data[nets["x"]] - data[nets["cs12"]], data[M2_VDSAT]),
        "tail12_margin": measure.saturation_margin(data[nets["cs12"]], data[TAIL12_VDSAT]),
        "tail34_margin": measure.saturation_margin(data[nets["cs34"]], data[TAIL34_VDSAT]),
    }
    for name, margin in margins.items():
        show(name, measure.window_mean(time, margin, start, stop), 4)


def power_up(folder, stem, unmeasured):
    # Print whether a power-up started, its settling and its peak, and return the final state
    started, final, window = start_figures(folder, stem)
    show("started", 1 if started else 0, 0)
    if not started:
        raise MeasureError(f"no start-up, so {unmeasured} not measured")
    show("settle_us", measure.settle_time(window["time"], window["ref"], final["ref"], BAND, 0.0) * 1e6, 2)
    show("peak_mv", measure.peak_above(window["time"], window["ref"], final["ref"], 0.0) * 1e3, 2)
    return final


def startup(folder):
    final = power_up(folder, "startup", "settle_us, peak_mv and residual_pct are")

    # Add the drain junction and GIDL currents to the channel current, because the junction
    # leakage dominates once the injector is off. With the kit's pfet, id - ibd + igidl equals
    # the current out of the drain terminal.
    parts = settled(folder, "startup_final.txt", {f"{INJECT}[{part}]": INJECT_DRIFT for part in ("id", "ibd", "igidl")})
    inject = parts[f"{INJECT}[id]"] - parts[f"{INJECT}[ibd]"] + parts[f"{INJECT}[igidl]"]
    show("residual_pct", 100 * abs(inject) / abs(final[NREF]), 6)


def startup_slow(folder):
    power_up(folder, "startup_slow", "settle_us and peak_mv on the slow ramp are")


def op_unaided(folder):
    point = measure.read_assignments(folder / "op_unaided_op.txt")
    missing = [name for name in ("op_ref", "op_bias") if name not in point]
    if missing:
        raise MeasureError(f"op_unaided_op.txt: no {', '.join(missing)}")
    final = settled(folder, "op_unaided_final.txt", {"ref": REF_DRIFT, NREF: BIAS_DRIFT})

    # Refuse a dead power-up, which would make a dead operating point look right
    if final["ref"] < REF_FLOOR or final[NREF] < BIAS_FLOOR:
        raise MeasureError(f"the power-up settles dead (vref {final['ref']:.6f} V, "
                           f"bias {final[NREF] * 1e6:.4f} uA), so the operating point has nothing to match")
    live = (measure.agrees(point["op_ref"], final["ref"], absolute=UNAIDED_REF)
            and measure.agrees(point["op_bias"], final[NREF], relative=UNAIDED_BIAS))
    print(f"operating point vref {point['op_ref']:.6f} V, bias {point['op_bias'] * 1e6:.4f} uA; "
          f"settled power-up vref {final['ref']:.6f} V, bias {final[NREF] * 1e6:.4f} uA")
    show("live", 1 if live else 0, 0)
    show("op_vref", point["op_ref"], 6)
    show("settled_vref", final["ref"], 6)
    show("op_bias_ua", point["op_bias"] * 1e6, 4)
    show("settled_bias_ua", final[NREF] * 1e6, 4)


def range_step(folder):
    ambient = settled(folder, "range_ambient_final.txt", {"ref": REF_DRIFT})["ref"]
    cooled = settled(folder, "range_cooled_final.txt", {"ref": REF_DRIFT})["ref"]
    data = table(folder, "range_step.txt", ["time", "ref", "cool"])
    time, ref, cool = data["time"], data["ref"], data["cool"]

    # Find the two pin edges
    high = cool > 0.5 * cool.max()
    edges = [int(index) + 1 for index in (high[1:] != high[:-1]).nonzero()[0]]
    if len(edges) != 2 or high[0] or not high[edges[0]]:
        raise MeasureError(f"range_step.txt: expected one rising and one falling cool edge, found {len(edges)} edges")
    rise, fall = time[edges[0]], time[edges[1]]
    print(f"cool rises at {rise * 1e6:.3f} us and falls at {fall * 1e6:.3f} us")

    # Require the ambient start to be settled
    before = measure.window_mean(time, ref, rise - 10e-6, rise)
    if not measure.established(before, ambient, BAND, REF_FLOOR):
        raise MeasureError(f"vref {before:.6f} V before the step is not settled to {ambient:.6f} V")

    first = slice(0, edges[1])
    settle = {
        "settle_cooled_us": measure.settle_time(time[first], ref[first], cooled, BAND, rise) * 1e6,
        "settle_ambient_us": measure.settle_time(time, ref, ambient, BAND, fall) * 1e6,
    }
    show("settle_us", measure.worst_of(settle)[1], 2)
    show("step_mv", (cooled - ambient) * 1e3, 3)
    for name, value in settle.items():
        show(name, value, 2)


def window_end(time, ref, stop, what):
    # Return the mean of Vref over the window's last STEP_TAIL, refusing an end that still drifts
    inside = time <= stop
    try:
        return measure.final_value(time[inside], ref[inside], stop - STEP_TAIL, REF_DRIFT)
    except MeasureError as error:
        raise MeasureError(f"supply_step.txt: {what}: {error}") from None


def supply_step(folder):
    data = table(folder, "supply_step.txt", ["time", "ref", "vdd"])
    time, ref = data["time"], data["ref"]
    try:
        up, down = measure.step_edges(time, data["vdd"], SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_TOLERANCE)
    except MeasureError as error:
        raise MeasureError(f"supply_step.txt: vdd: {error}") from None
    print(f"vdd steps up at {up * 1e6:.3f} us and down at {down * 1e6:.3f} us")

    # Require a live, settled start at the low supply
    before = window_end(time, ref, up, "before the step up")
    if before < REF_FLOOR:
        raise MeasureError(f"vref {before:.6f} V before the step up is below {REF_FLOOR} V, so the circuit did not start")
    print(f"vref {before:.6f} V at {SUPPLY_LOW} V before the steps")

    # Measure each edge against the settled end of its own window
    windows = {"up": (up, down), "down": (down, time[-1])}
    excursion, settle = {}, {}
    for name, (start, stop) in windows.items():
        inside = (time >= start) & (time <= stop)
        final = window_end(time[inside], ref[inside], stop, f"window after the step {name}")
        excursion[name] = measure.largest_excursion(time[inside], ref[inside], final, start)
        settle[name] = measure.settle_time(time[inside], ref[inside], final, BAND, start)
        print(f"step {name}: vref settles at {final:.6f} V")

    show("excursion_mv", measure.worst_of(excursion)[1] * 1e3, 3)
    show("settle_us", measure.worst_of(settle)[1] * 1e6, 2)
    for name in windows:
        show(f"excursion_{name}_mv", excursion[name] * 1e3, 3)
        show(f"settle_{name}_us", settle[name] * 1e6, 2)


def loop(folder):
    check_operating_point(folder, "loop")
    closed = table(folder, "loop_closed.txt", ["frequency", "ref"])
    opened = table(folder, "loop_open.txt", ["frequency", "ref"])
    if len(closed["frequency"]) != len(opened["frequency"]) or (closed["frequency"] != opened["frequency"]).any():
        raise MeasureError("closed and open sweeps have different frequencies")
    margin, unity = measure.blackman_margin(closed["frequency"], closed["ref"], opened["ref"])
    show("pm_deg", margin, 2)
    show("ugf_khz", unity / 1e3, 2)


def psrr(folder):
    check_operating_point(folder, "psrr")
    data = table(folder, "psrr.txt", ["frequency", "ref"])
    frequency = data["frequency"]
    if frequency[0] > PSRR_BAND[0] * 1.0001 or frequency[-1] < PSRR_BAND[1] * 0.9999:
        raise MeasureError(f"psrr.txt: sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, not {PSRR_BAND[0]:g} to {PSRR_BAND[1]:g} Hz")
    show("psrr_1k_db", measure.rejection_db(frequency, data["ref"], 1e3), 2)
    show("psrr_100k_db", measure.rejection_db(frequency, data["ref"], 100e3), 2)
    worst, where = measure.least_rejection(frequency, data["ref"])
    show("psrr_min_db", worst, 2)
    show("psrr_min_khz", where / 1e3, 1)


def noise(folder):
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    if "KLU" in log:
        raise MeasureError("run.log names KLU, which breaks .noise")
    check_operating_point(folder, "noise")
    totals = measure.read_assignments(folder / "noise_totals.txt")
    spectrum = table(folder, "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
    total = totals.get("onoise_total")
    if total is None:
        raise MeasureError("noise_totals.txt: no onoise_total")
    frequency = spectrum["frequency"]
    if abs(frequency[0] - 10) > 1e-6 or abs(frequency[-1] - 10e3) > 1e-3:
        raise MeasureError(f"noise sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, not 10 Hz to 10 kHz")

    # Check ngspice's integral against our own
    own = measure.noise_integral(frequency, spectrum["onoise_spectrum"])
    print(f"integral of the density {own * 1e6:.3f} uV rms, ngspice total {total * 1e6:.3f} uV rms")
    if abs(own - total) > NOISE_AGREEMENT * total:
        raise MeasureError("ngspice's noise total and the integral of its density disagree")
    show("noise_uvrms", total * 1e6, 2)
    devices = measure.noise_devices(totals)
    for rank, (device, value) in enumerate(measure.largest(devices, 5), start=1):
        print(f"contributor {rank}: {device} {value * 1e6:.2f} uV rms, {100 * (value / total) ** 2:.1f}% of the power")


def mismatch(folder):
    started, final, window = start_figures(folder, "mismatch")
    show("started", 1 if started else 0, 0)
    if final is None:
        raise MeasureError("no start-up, so vref is not measured")
    show("vref", final["ref"], 6)


BENCHES = {
    "op": op,
    "startup": startup,
    "startup_slow": startup_slow,
    "op_unaided": op_unaided,
    "range_step": range_step,
    "supply_step": supply_step,
    "loop": loop,
    "psrr": psrr,
    "noise": noise,
    "mismatch": mismatch,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"error: {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    print(f"{bench}: figures from {folder}")
    try:
        BENCHES[bench](Path(folder))
    except MeasureError as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
