# LOGBIR datasheet plots

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

CONFIG = "signoff/logbir.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
BENCHES = ("trim", "psrr", "noise", "startup")
OUT = Path("build") / "plots"
DOC = ROOT / "doc"
JOBS = 3
LARGEST = 100 * 1024
DPI = 90
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red", "slow_hot": "tab:orange"}
RANGE_NAMES = {0: "ambient", 1: "cooled"}
STYLES = {0: "-", 1: "--"}
NREF = "@m.xdut.xbias.xnref.msky130_fd_pr__nfet_01v8[id]"


def simulate():
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "-j", str(JOBS), "--out", str(OUT)]
    print("plots: " + " ".join(command), flush=True)
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(f"  {line}", end="", flush=True)
    print(f"plots: signoff sim exited {process.returncode}", flush=True)
    return process.returncode


def run_folder(bench, corner, cool=None):
    # Find one run's folder, which signoff names by the corner and the row's parameters
    name = corner if cool is None else f"{corner}_cool_{cool}"
    folder = ROOT / OUT / "spec" / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder.relative_to(ROOT)}: folder missing")
    return folder


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"plots: wrote {path.relative_to(ROOT)} ({size / 1024:.0f} kB)", flush=True)
    if size > LARGEST:
        raise MeasureError(f"{name} is {size / 1024:.0f} kB, over 100 kB")


def small_axes(axis, xlabel, ylabel):
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.set_xlabel(xlabel, fontsize=7)
    axis.set_ylabel(ylabel, fontsize=7)


# Plots

def trimmed():
    # Trimmed Vref against temperature from the trim bench's box sweeps
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0))
    for axis, (range_name, centre) in zip(axes, (("cooled", -20.0), ("ambient", 40.0))):
        for corner in CORNERS:
            folder = run_folder("trim", corner)
            data = measure.read_table(folder / f"trimmed_{range_name}_box.txt", ["temp-sweep", "ref"])
            code = figure_value(folder, f"code_{range_name}")
            temperature, vref = data["temp-sweep"], data["ref"]
            middle = float(np.interp(centre, temperature, vref))
            axis.plot(temperature, (vref - middle) * 1e3, color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, code {code:g}, {middle:.4f} V")
        axis.set_title(f"{range_name.capitalize()} range", fontsize=8)
        axis.legend(fontsize=6)
        small_axes(axis, "Temperature (C)", f"Vref - Vref({centre:g} C) (mV)")
    figure.suptitle("Trimmed Vref, transistors (extracted core), trim bench at each corner", fontsize=9)
    figure.tight_layout()
    save(figure, "logbir_trimmed_vref.png")


def figure_value(folder, name):
    # Read a figure that the bench printed into its command log
    log = folder / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log.relative_to(ROOT)}: file missing")
    for line in log.read_text().splitlines():
        match = measure.FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            return float(match.group(2))
    raise MeasureError(f"{log.relative_to(ROOT)}: no {name}")


def model_codes():
    # Vref at each range's centre against code, from the model at every corner
    folder = ROOT / OUT / "model"
    folder.mkdir(parents=True, exist_ok=True)
    image = records.compile_bench(folder)
    jobs, missing = [], []
    for corner in CORNERS:
        parameters = records.parameter_file(corner)
        if not parameters.is_file():
            missing.append(corner)
            continue
        jobs.append((f"model codes at {corner}", records.bench_command(image, parameters, "codes", folder / f"codes_{corner}.txt"),
                     folder / f"codes_{corner}.log"))
    if missing:
        raise MeasureError(f"no model parameter file at {', '.join(missing)}; run make records first")
    failed = records.run_parallel(jobs)
    if failed:
        raise MeasureError(f"records bench failed: {failed}")
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0))
    codes = np.arange(records.CODES)
    for axis, range_index in zip(axes, (1, 0)):
        name, centre, low, high = records.RANGES[range_index]
        for corner in CORNERS:
            table = records.code_table(records.read_bench(folder / f"codes_{corner}.txt"))
            values = [records.centre_figures(*table[(range_index, code)], range_index)[0] for code in codes]
            axis.plot(codes, values, marker=".", markersize=3, color=COLOURS[corner], linewidth=1, label=corner)
        axis.set_title(f"{name.capitalize()} range, Vref at {centre:g} C", fontsize=8)
        axis.legend(fontsize=6)
        small_axes(axis, "Trim code", "Vref (V)")
    figure.suptitle("Vref against trim code, model (records bench, parameters from the model bench)", fontsize=9)
    figure.tight_layout()
    save(figure, "logbir_vref_code.png")


def psrr():
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    for corner in CORNERS:
        for cool in (0, 1):
            data = measure.read_table(run_folder("psrr", corner, cool) / "psrr.txt", ["frequency", "ref"])
            rejection = -20 * np.log10(np.abs(data["ref"]))
            axis.semilogx(data["frequency"], rejection, STYLES[cool], color=COLOURS[corner], linewidth=1,
                          label=f"{corner}, {RANGE_NAMES[cool]}")
    axis.legend(fontsize=6, ncol=2)
    small_axes(axis, "Frequency (Hz)", "PSRR (dB)")
    axis.set_title("Supply rejection at code 16, transistors (extracted core), psrr bench", fontsize=8)
    figure.tight_layout()
    save(figure, "logbir_psrr.png")


def noise():
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    for corner in CORNERS:
        for cool in (0, 1):
            data = measure.read_table(run_folder("noise", corner, cool) / "noise_spectrum.txt",
                                      ["frequency", "onoise_spectrum"])
            axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e6, STYLES[cool], color=COLOURS[corner],
                        linewidth=1, label=f"{corner}, {RANGE_NAMES[cool]}")
    axis.legend(fontsize=6, ncol=2)
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.FuncFormatter(
        lambda value, position: f"{value:g}" if f"{value:g}".strip("0.")[:1] in ("2", "5") else ""))
    axis.tick_params(which="minor", labelsize=6)
    small_axes(axis, "Frequency (Hz)", "Output noise (uV/rtHz)")
    axis.set_title("Output noise density at code 16, transistors (extracted core), noise bench", fontsize=8)
    figure.tight_layout()
    save(figure, "logbir_noise.png")


def startup():
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    for corner in CORNERS:
        for cool in (0, 1):
            data = measure.read_table(run_folder("startup", corner, cool) / "startup.txt", ["time", "ref"])
            shown = data["time"] <= 100e-6
            axis.plot(data["time"][shown] * 1e6, data["ref"][shown], STYLES[cool], color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, {RANGE_NAMES[cool]}")
    axis.legend(fontsize=6, ncol=2)
    small_axes(axis, "Time from the start of the 10 us supply ramp (us)", "Vref (V)")
    axis.set_title("Power-up at code 16, transistors (extracted core), startup bench", fontsize=8)
    figure.tight_layout()
    save(figure, "logbir_startup.png")


def main(arguments):
    if arguments not in ([], ["--reuse"]):
        print("usage: plots.py [--reuse]", file=sys.stderr)
        return 2
    status = 0 if arguments else simulate()
    if status != 0:
        print(f"plots: signoff sim exited {status}; plotting what it left", flush=True)
    failures = []
    for plot in (trimmed, model_codes, psrr, noise, startup):
        try:
            plot()
        except MeasureError as error:
            failures.append(f"{plot.__name__}: {error}")
            print(f"error: plots: {plot.__name__}: {error}", file=sys.stderr)
    layout = DOC / "logbir_core_layout.png"
    if not layout.is_file():
        failures.append("the layout view doc/logbir_core_layout.png is missing; run make layout-png")
    print(f"plots: {len(failures)} failures", flush=True)
    return 1 if failures or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
