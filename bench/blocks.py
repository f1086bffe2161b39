# LOGBIR core blocks for the model's parameters

from pathlib import Path

from measure import MeasureError

CORE = "logbir_core"
RAILS = {"vdd", "vss"}
DIODES = {"vd1", "vd2"}
GATES = {f"gate{bit}" for bit in range(5)}
TRIMS = {f"trim{bit}_buffered" for bit in range(5)}
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# Blocks, in the order a device is tested against them
BLOCKS = ("dummy", "diode", "split", "mirror", "output")


class Device:
    def __init__(self, line):
        self.line = line
        words = line.split()
        self.name = words[0]
        nets = [word for word in words[1:] if "=" not in word]
        self.model = nets[-1]
        self.nets = nets[:-1]
        self.parameters = [word for word in words[1:] if "=" in word]
        if self.model == PNP:
            if len(self.nets) != 3:
                raise MeasureError(f"{CORE}: {self.name} is a pnp with {len(self.nets)} nets")
        elif "fet" in self.model:
            if len(self.nets) != 4:
                raise MeasureError(f"{CORE}: {self.name} is a MOS with {len(self.nets)} nets")
        else:
            raise MeasureError(f"{CORE}: {self.name} is an unknown device {self.model}")

    @property
    def mos(self):
        return self.model != PNP

    @property
    def gate(self):
        return self.nets[1]

    @property
    def channel(self):
        return {self.nets[0], self.nets[2]}

    def renamed(self, channel):
        # Rename a channel terminal, leaving the gate and the body alone
        nets = list(self.nets)
        for old, new in channel.items():
            for index in (0, 2):
                if nets[index] == old:
                    nets[index] = new
        return " ".join([self.name] + nets + [self.model] + self.parameters)


def block_of(device):
    # Sort each device of the core into the block that the model measures it in
    nets = set(device.nets)
    if nets <= RAILS or (device.mos and nets == {"cs34"}):
        return "dummy"
    if not device.mos:
        return "diode"
    if device.gate == "pbias" and device.channel & DIODES:
        return "diode"
    if "cs12" in device.channel or "tail_range" in device.channel:
        return "output"
    if "cs34" in device.channel or device.gate in TRIMS:
        return "split"
    if device.gate == "d4" or "mirror_range" in device.channel:
        return "mirror"
    raise MeasureError(f"{CORE}: {device.name} ({' '.join(device.nets)} {device.model}) fits no block")


def read_core(netlist):
    # Read the core's devices from the netlist that the sign-off supplies, schematic or extracted
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    inside = False
    ports = None
    devices = []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == CORE:
            inside = True
            ports = words[2:]
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            devices.append(Device(line))
        elif inside and keyword[0] == "c":
            continue
        elif inside:
            raise MeasureError(f"{path}: unexpected line in {CORE} ({line[:60]!r})")
    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {CORE}")
    if not devices:
        raise MeasureError(f"{path}: {CORE} has no devices")
    blocks = {name: [] for name in BLOCKS}
    for device in devices:
        blocks[block_of(device)].append(device)
    for name in BLOCKS[1:]:
        if not blocks[name]:
            raise MeasureError(f"{path}: {CORE} has no devices in its {name} block")
    return blocks


def widths(devices, gate=None, channel=None):
    # Sum the widths of the devices on a gate net or a channel net
    total = 0.0
    for device in devices:
        if gate is not None and device.gate != gate:
            continue
        if channel is not None and channel not in device.channel:
            continue
        for word in device.parameters:
            key, value = word.split("=", 1)
            if key.lower() == "w":
                total += float(value)
    return total


def subcircuit(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}"])


def diode_block(blocks):
    # Sources and diodes, as drawn, with D2's emitter brought out to an ammeter
    lines = []
    for device in blocks["diode"]:
        if not device.mos and device.nets[2] == "vd2":
            lines.append(" ".join([device.name] + device.nets[:2] + ["emitter2", device.model] + device.parameters))
        else:
            lines.append(device.line)
    return subcircuit("model_diode", ["vdd", "vss", "pbias", "vd1", "vd2", "emitter2"], lines)


def split_block(blocks):
    # Input pair, trim units and their gate drivers, and the input tail, with M3's drain and the
    # tail's source brought out to ammeters
    lines = []
    for device in blocks["split"]:
        if device.gate == "vd1":
            lines.append(device.renamed(channel={"vdd": "drain3"}))
        elif device.gate == "nbias":
            lines.append(device.renamed(channel={"vss": "tail34_return"}))
        else:
            lines.append(device.line)
    lines += [line for line in (device.line for device in blocks["dummy"]) if "cs34" in line]
    ports = ["vdd", "vss", "vd1", "vd2", "d4", "nbias", "drain3", "tail34_return"] + sorted(TRIMS, reverse=True)
    return subcircuit("model_split", ports, lines)


def mirror_block(blocks):
    return subcircuit("model_mirror", ["vdd", "vss", "d4", "x", "cool_buffered", "cool_inverted"],
                      [device.line for device in blocks["mirror"]])


def mirror_diode(blocks):
    # The G mirror's diode alone, as M4's load in the split block
    devices = [device for device in blocks["mirror"] if device.gate == "d4" and "d4" in device.channel]
    if not devices:
        raise MeasureError(f"{CORE}: no G mirror diode on d4")
    return subcircuit("model_mirror_diode", ["vdd", "d4"],
                      [device.line for device in devices])


def output_block(blocks):
    # Output pair and tail, with the tail's source brought out to an ammeter
    lines = []
    for device in blocks["output"]:
        if device.gate == "nbias":
            lines.append(device.renamed(channel={"vss": "tail12_return"}))
        else:
            lines.append(device.line)
    return subcircuit("model_output", ["vdd", "vss", "vref", "vd2", "x", "nbias", "cool_inverted", "tail12_return"],
                      lines)


def output_widths(blocks):
    # Widths of M1 and M2, both on cs12
    first = widths(blocks["output"], gate="vref")
    second = widths(blocks["output"], gate="vd2")
    if first <= 0 or second <= 0:
        raise MeasureError(f"{CORE}: M1 or M2 has no width")
    return first, second


def pair_widths(blocks):
    # Width of M3, of M4's fixed part and of one trim unit
    three = widths(blocks["split"], gate="vd1")
    four = widths(blocks["split"], gate="vd2", channel="cs34")
    unit = widths(blocks["split"], gate="gate0")
    if min(three, four, unit) <= 0:
        raise MeasureError(f"{CORE}: the input pair has no width")
    return three, four, unit
