# LOGBIR bench measurements

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.\-]*)\s*=\s*(\S+)")


# Parse ngspice output

def read_table(path, columns=()):
    # Read a wrdata file written with wr_singlescale and wr_vecnames. A complex
    # vector is written as two columns of the same name (real, imaginary).
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file empty")
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} columns, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric ({line.strip()!r})") from None
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")

    # Join real and imaginary halves
    table = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    return table


def read_assignments(path):
    # Read every "name = number" line of a file written by ngspice's print.
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if match is None:
            raise MeasureError(f"{path}: line {number} is not 'name = number' ({line.strip()!r})")
        name, word = match.groups()
        try:
            values[name] = float(word)
        except ValueError:
            raise MeasureError(f"{path}: '{name}' has no number ({line.strip()!r})") from None
    if not values:
        raise MeasureError(f"{path}: file empty")
    return values


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# Windows and temperature figures

def _window(x, y, low, high, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError(f"{what}: x and y differ in shape")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: x is not increasing")
    span = 1e-9 * max(1.0, abs(high - low))
    if x[0] > low + span or x[-1] < high - span:
        raise MeasureError(f"{what}: data {x[0]:g} to {x[-1]:g} does not cover {low:g} to {high:g}")
    inside = (x >= low - span) & (x <= high + span)
    return x[inside], y[inside]


def worst_slope(temperature, value, low, high):
    # Return the signed slope of largest magnitude between neighbouring points.
    x, y = _window(temperature, value, low, high, "slope")
    if len(x) < 2:
        raise MeasureError(f"slope: fewer than two points within {low:g} to {high:g}")
    slopes = np.diff(y) / np.diff(x)
    return float(slopes[np.argmax(np.abs(slopes))])


def chord_slope(temperature, value, low, high):
    x = np.asarray(temperature, dtype=float)
    y = np.asarray(value, dtype=float)
    _window(x, y, low, high, "chord slope")
    return float((np.interp(high, x, y) - np.interp(low, x, y)) / (high - low))


def box(temperature, value, low, high):
    x, y = _window(temperature, value, low, high, "box")
    return float(np.max(y) - np.min(y))


# Settled values and settling

def _area(t, v):
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def window_mean(time, value, start, stop):
    t, v = _window(time, value, start, stop, "mean")
    if len(t) < 2:
        raise MeasureError(f"mean: fewer than two points within {start:g} to {stop:g}")
    return float(_area(t, v) / (t[-1] - t[0]))


def final_value(time, value, start, drift_limit):
    # Average the tail of a long settle and refuse it if it still drifts.
    t = np.asarray(time, dtype=float)
    if t[-1] <= start:
        raise MeasureError(f"final value: run ends at {t[-1]:g}, before {start:g}")
    t, v = _window(time, value, start, t[-1], "final value")
    drift = float(np.max(v) - np.min(v))
    if drift > drift_limit:
        raise MeasureError(f"final value: still moves by {drift:.3g} after {start:g} (limit {drift_limit:.3g})")
    return float(_area(t, v) / (t[-1] - t[0]))


def settle_time(time, value, final, tolerance, start):
    # Return the time from start until value last enters final +- tolerance * |final|.
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.shape != v.shape or len(t) < 2:
        raise MeasureError("settle: time and value differ in shape or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasureError("settle: time is not increasing")
    if not (t[0] <= start < t[-1]):
        raise MeasureError(f"settle: start {start:g} lies outside the run {t[0]:g} to {t[-1]:g}")
    band = tolerance * abs(final)
    if band <= 0:
        raise MeasureError("settle: band is zero")
    error = np.abs(v - final)
    after = np.nonzero(t >= start)[0]
    outside = after[error[after] > band]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"settle: still {error[-1]:.3g} from the final value at the end of the run (band {band:.3g})")

    # Interpolate the band crossing
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(crossing, start) - start)


def record_from(time, value, final, start, what):
    # Return the part of a record from start on, refusing a short, unordered or unanchored one.
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"{what}: time and value differ in shape or are too short")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time is not increasing")
    if not (t[0] <= start < t[-1]):
        raise MeasureError(f"{what}: start {start:g} lies outside the run {t[0]:g} to {t[-1]:g}")
    if not math.isfinite(final):
        raise MeasureError(f"{what}: final value {final} is not a number")
    return v[t >= start]


def peak_above(time, value, final, start):
    # Return the largest excursion of value above final from start on, or 0 when it stays below.
    return float(max(0.0, np.max(record_from(time, value, final, start, "peak")) - final))


def largest_excursion(time, value, final, start):
    # Return the largest |value - final| from start on.
    return float(np.max(np.abs(record_from(time, value, final, start, "excursion") - final)))


def step_edges(time, value, low, high, tolerance):
    # Return the start times of one step from low to high and one back, each the last point
    # within tolerance of the old level before the value crosses the midpoint.
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.shape != v.shape or len(t) < 2:
        raise MeasureError("edges: time and value differ in shape or are too short")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("edges: time is not increasing")
    if not low < high or tolerance <= 0:
        raise MeasureError(f"edges: levels {low:g} and {high:g} with tolerance {tolerance:g} are not a step")
    above = v > 0.5 * (low + high)
    crossings = [int(index) + 1 for index in np.nonzero(above[1:] != above[:-1])[0]]
    if len(crossings) != 2 or above[0]:
        raise MeasureError(f"edges: expected one step up and one step down, found {len(crossings)} crossings "
                           f"of {0.5 * (low + high):g}" + (" and a start above it" if above[0] else ""))

    # Check the three levels
    for where, index, level in (("start", 0, low), ("end", -1, low)):
        if abs(v[index] - level) > tolerance:
            raise MeasureError(f"edges: value at the {where} is {v[index]:g}, not {level:g}")
    starts = []
    for crossing, level in zip(crossings, (low, high)):
        near = np.nonzero(np.abs(v[:crossing] - level) <= tolerance)[0]
        if len(near) == 0 or (starts and t[near[-1]] <= starts[-1]):
            raise MeasureError(f"edges: the value never settles at {level:g} before crossing at {t[crossing]:g}")
        starts.append(float(t[near[-1]]))
    return starts[0], starts[1]


def agrees(point, settled, absolute=None, relative=None):
    # True when an operating-point value lies within the given band of the settled value.
    if (absolute is None) == (relative is None):
        raise MeasureError("agreement: give exactly one of absolute and relative")
    if not (math.isfinite(point) and math.isfinite(settled)):
        raise MeasureError(f"agreement: {point} or {settled} is not a number")
    band = absolute if absolute is not None else relative * abs(settled)
    if band <= 0:
        raise MeasureError("agreement: band is zero")
    return abs(point - settled) <= band


def established(end, final, tolerance, floor):
    # True when the run ends within tolerance of its final value and that value reaches floor.
    return abs(end - final) <= tolerance * abs(final) and final >= floor


def saturation_margin(drain_source, saturation):
    # Return Vds - vdsat point by point, refusing a vdsat that is not positive.
    drain_source = np.asarray(drain_source, dtype=float)
    saturation = np.asarray(saturation, dtype=float)
    if drain_source.shape != saturation.shape:
        raise MeasureError("saturation margin: Vds and vdsat differ in shape")
    if np.any(saturation <= 0):
        raise MeasureError(f"saturation margin: vdsat of {saturation.min():.4g} V is not positive")
    return drain_source - saturation


def worst_of(figures):
    # Return the name and value of the largest figure.
    if not figures:
        raise MeasureError("worst: nothing to compare")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# Trim search

def trim_search(difference, bits=5):
    # Binary search MSB first: keep a bit unless its difference from the target is above zero.
    code = 0
    trail = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        result = _difference(difference, trial)
        trail.append((trial, result))
        if result <= 0:
            code = trial
    return code, trail


def nearer_code(code, difference, bits=5):
    # Return whichever of the two codes that bracket the target lies nearer to it.
    candidates = [candidate for candidate in (code, code + 1) if 0 <= candidate < 1 << bits]
    if not candidates:
        raise MeasureError(f"nearer code: code {code} lies outside 0 to {(1 << bits) - 1}")
    results = {candidate: _difference(difference, candidate) for candidate in candidates}
    return min(candidates, key=lambda candidate: abs(results[candidate])), results


def trim_reserve(lowest, highest, target):
    # Return the smaller distance beyond the target of the slopes at the lowest and highest codes.
    for name, value in (("lowest", lowest), ("highest", highest), ("target", target)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"trim reserve: {name} slope is {value}")
    return min(target - lowest, highest - target)


def _difference(difference, code):
    result = difference(code)
    if result is None or not math.isfinite(result):
        raise MeasureError(f"trim search: code {code} gave no difference ({result})")
    return float(result)


def smooth_sweep(temperature, value, degree, limit):
    # Return the largest residual step of a sweep, refusing one that steps by more than limit.
    step = residual_step(temperature, value, degree)
    if step > limit:
        raise MeasureError(f"sweep steps by {step * 1e6:.2f} uV from a smooth fit of degree {degree} "
                           f"(limit {limit * 1e6:.2f} uV)")
    return step


def residual_step(temperature, value, degree):
    # Return the largest step between neighbouring residuals from a polynomial fit.
    x = np.asarray(temperature, dtype=float)
    y = np.asarray(value, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("residual step: temperature and value differ in shape")
    if len(x) < degree + 3:
        raise MeasureError(f"residual step: {len(x)} points cannot test a fit of degree {degree}")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("residual step: temperature is not increasing")
    if not np.all(np.isfinite(y)):
        raise MeasureError("residual step: value holds nan or inf")

    # Fit on a centred, scaled axis for conditioning
    scaled = (x - 0.5 * (x[0] + x[-1])) / (0.5 * (x[-1] - x[0]))
    residual = y - np.polyval(np.polyfit(scaled, y, degree), scaled)
    return float(np.max(np.abs(np.diff(residual))))


# Loop stability

def blackman_margin(frequency, z_closed, z_open):
    # Return (phase margin in degrees, unity-gain frequency) of T = Z_open / Z_closed - 1.
    # Where |T| crosses 1 more than once, the smallest margin is returned.
    f = np.asarray(frequency, dtype=float)
    z_closed = np.asarray(z_closed, dtype=complex)
    z_open = np.asarray(z_open, dtype=complex)
    if not (f.shape == z_closed.shape == z_open.shape) or len(f) < 2:
        raise MeasureError("margin: frequency and impedances differ in shape or are too short")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("margin: frequency is not positive and increasing")
    if np.any(z_closed == 0):
        raise MeasureError("margin: closed-loop impedance is zero")
    loop = z_open / z_closed - 1
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("margin: loop gain is exactly zero")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"margin: loop gain phase is {phase[0]:.1f} deg at {f[0]:g} Hz, not negative feedback")
    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if len(crossings) == 0:
        raise MeasureError(f"margin: |T| never crosses 1 ({magnitude.min():.3g} to {magnitude.max():.3g})")

    # Interpolate each crossing in log frequency
    results = []
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        log_f = np.log(f[index]) + fraction * (np.log(f[index + 1]) - np.log(f[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        results.append((180.0 + float(angle), float(np.exp(log_f))))
    return min(results)


def at_frequency(frequency, value, target):
    f = np.asarray(frequency, dtype=float)
    if not (f[0] <= target <= f[-1]):
        raise MeasureError(f"sweep {f[0]:g} to {f[-1]:g} Hz does not hold {target:g} Hz")
    value = np.asarray(value)
    log_f = np.log(f)
    real = np.interp(np.log(target), log_f, value.real)
    if np.iscomplexobj(value):
        return complex(real, np.interp(np.log(target), log_f, value.imag))
    return float(real)


def rejection_db(frequency, gain, target):
    # Return the supply rejection in dB, -20 log |Vref/Vdd|, at one frequency of a sweep.
    magnitude = abs(at_frequency(frequency, gain, target))
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise MeasureError(f"rejection: supply gain at {target:g} Hz is {magnitude:g}")
    return -20 * math.log10(magnitude)


def least_rejection(frequency, gain):
    # Return (rejection in dB, frequency) where the supply gain of a sweep is largest.
    f = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if f.shape != magnitude.shape or len(f) < 2:
        raise MeasureError("rejection: frequency and gain differ in shape or are too short")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("rejection: frequency is not positive and increasing")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("rejection: supply gain holds zero, nan or inf")
    index = int(np.argmax(magnitude))
    return -20 * math.log10(float(magnitude[index])), float(f[index])


# Noise

def noise_integral(frequency, density):
    # Integrate a V/rtHz density to V rms, taking each segment as a power law.
    f = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if f.shape != power.shape or len(f) < 2:
        raise MeasureError("noise integral: frequency and density differ in shape or are too short")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("noise integral: frequency is not positive and increasing")
    if np.any(power <= 0):
        raise MeasureError("noise integral: density is zero or negative")
    total = 0.0
    for index in range(len(f) - 1):
        ratio = f[index + 1] / f[index]
        exponent = math.log(power[index + 1] / power[index]) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += power[index] * f[index] * math.log(ratio)
        else:
            total += power[index] * f[index] / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return math.sqrt(total)


def noise_devices(totals, output="onoise_total"):
    # Return {device: rms} for the per-device totals of a .noise run.
    # A device total is a vector that has generator vectors below it
    # (name.generator or name_generator); the generators themselves are left out.
    if output not in totals:
        raise MeasureError(f"noise: no {output} vector")
    names = [name for name in totals if name.startswith(output) and name != output]
    devices = {}
    for name in names:
        if any(other.startswith(name + ".") or other.startswith(name + "_") for other in names):
            device = name[len(output):].lstrip("._")
            devices[device] = float(abs(totals[name]))
    if not devices:
        raise MeasureError("noise: no per-device totals (was pts_per_summary given?)")
    return devices


def largest(contributions, count=5):
    return sorted(contributions.items(), key=lambda item: item[1], reverse=True)[:count]
