# LOGBIR ngspice runs for command benches

import os
import subprocess
import sys
import time
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "logbir.spice"
KIT_SETTINGS = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def bench_main(modes, arguments):
    # Run one mode of a command bench, the first by default, and turn a refused measurement into exit 1
    arguments = list(arguments)
    if len(arguments) > 1 or (arguments and arguments[0] not in modes):
        print(f"usage: {Path(sys.argv[0]).name} [{'|'.join(modes)}]", file=sys.stderr)
        return 2
    mode = arguments[0] if arguments else next(iter(modes))
    print(f"{mode}: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
          f"process {os.environ.get('SIGNOFF_PROCESS', 'unknown')}, "
          f"vdd {os.environ.get('SIGNOFF_VDD', 'unknown')}", flush=True)
    try:
        modes[mode]()
    except MeasureError as error:
        print(f"error: {mode}: {error}", file=sys.stderr)
        return 1
    return 0


class Runner:
    def __init__(self, limit):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = Path(environment("SIGNOFF_HEADER"))
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: file missing")
        self.limit = limit
        self.count = 0

        # Write the kit's ngspice settings unless the run folder has its own
        init = self.folder / ".spiceinit"
        if not init.exists():
            init.write_text(KIT_SETTINGS)

    def deck(self, title, circuit, params, control):
        lines = [
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {TOP}",
            ".option num_threads=1",
        ]
        if params:
            lines.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
        lines += [circuit, ".control", control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, text):
        self.count += 1
        if self.count > self.limit:
            raise MeasureError(f"more than {self.limit} ngspice runs")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        start = time.monotonic()
        with open(log, "w") as output:
            try:
                result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                        stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise MeasureError("ngspice is not on the PATH") from None
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {path.name} (exit {result.returncode}), see {log.name}")
        print(f"ran {path.name} in {time.monotonic() - start:.1f} s", flush=True)

    def seed(self, name, text):
        # Run a settling deck that ends with "wrnodev {name}_state.txt" and return the name of
        # the .nodeset file made from it, because ngspice's own operating-point search falls into
        # the dead state at slow_cold
        self.run(f"{name}_settle", text)
        state = self.folder / f"{name}_nodeset.spice"
        state.write_text(nodeset(self.folder / f"{name}_state.txt"))
        return state.name


def split_deck(path):
    # Return a plain deck's circuit and control lines, without its title, its include of the
    # top level (the runner adds it) and its .end
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = path.read_text().splitlines()[1:]
    circuit, control, inside = [], [], None
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif word == ".end":
            break
        elif inside:
            control.append(line)
        elif not word.startswith(".include"):
            circuit.append(line)
    if inside is not False or not control:
        raise MeasureError(f"{path}: no complete .control section")
    return "\n".join(circuit), "\n".join(control)


def nodeset(path):
    # Turn the .ic lines that wrnodev writes into .nodeset lines
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        word = line.strip()
        if not word or word.startswith("*"):
            continue
        if not word.lower().startswith(".ic v(") or "=" not in word:
            raise MeasureError(f"{path}: line {number} is not a node voltage ({word!r})")
        node, value = word[4:].split("=", 1)
        try:
            float(value)
        except ValueError:
            raise MeasureError(f"{path}: line {number} has no number ({word!r})") from None
        lines.append(f".nodeset {node.strip()}={value.strip()}")
    if not lines:
        raise MeasureError(f"{path}: no node voltages")
    return "\n".join(lines) + "\n"
