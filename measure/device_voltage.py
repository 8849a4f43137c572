"""Largest terminal voltages of the devices in one cell."""

import math
from dataclasses import dataclass

from .waveform import WaveformError

MOS_PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"))
VARACTOR_PAIRS = (("gw", "g", "w"),)


@dataclass
class Device:
    """One MOS transistor or varactor, named by its instance and its nets."""

    name: str
    model: str
    nets: dict


@dataclass
class DeviceVoltage:
    """The largest voltage across one terminal pair of one device."""

    volts: float
    device: Device
    pair: str

    def describe(self):
        first, second = self.pair[0], self.pair[1]
        nets = f"{first} {self.device.nets[first]}, {second} {self.device.nets[second]}"
        return f"|V{self.pair}| {self.volts:.4f} V on {self.device.name} ({self.device.model}, {nets})"


def logical_lines(text):
    """Join SPICE continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WaveformError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def cell_devices(text, cell):
    """Return the MOS transistors and varactors of subcircuit ``cell`` in a netlist.

    Devices are found by their model names (``...fet...`` with drain,
    gate, source and body, ``...cap_var...`` with gate, well and
    substrate), so an extracted netlist with renumbered devices reads the
    same way. Raise WaveformError when the cell is missing, holds an
    instance of anything other than a kit device, or holds no device.
    """
    wanted = cell.lower()
    devices = []
    inside = False
    found = False
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == wanted
            found = found or inside
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if not inside or tokens[0][0] not in "xm":
            continue

        # Split the nets from the model and its parameters
        models = [index for index, token in enumerate(tokens) if index > 0 and "=" not in token and "sky130" in token]
        if not models:
            if tokens[0][0] == "x":
                raise WaveformError(f"{cell}: instance {tokens[0]} is not a kit device, flatten the cell first")
            raise WaveformError(f"{cell}: no model on {tokens[0]}")
        position = models[0]
        model = tokens[position]
        nets = tokens[1:position]
        if "fet" in model:
            if len(nets) != 4:
                raise WaveformError(f"{cell}: {tokens[0]} has {len(nets)} nets, a transistor has 4")
            devices.append(Device(tokens[0], model, dict(d=nets[0], g=nets[1], s=nets[2])))
        elif "cap_var" in model:
            if len(nets) != 3:
                raise WaveformError(f"{cell}: {tokens[0]} has {len(nets)} nets, a varactor has 3")
            devices.append(Device(tokens[0], model, dict(g=nets[0], w=nets[1])))
    if not found:
        raise WaveformError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise WaveformError(f"{cell}: no transistor or varactor found")
    return devices


def parse_pairs(text, source="pairs"):
    """Read the largest voltage between two nets, one pair a line, from a bench.

    The first line is a title and the last line is ``end``. Each line in
    between holds two net names and a voltage. Raise WaveformError on a
    missing end, a short or garbled line, a value that is not a finite
    number or a negative one.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or lines[-1].lower() != "end":
        raise WaveformError(f"{source}: no end line, the bench did not finish writing the pairs")
    pairs = {}
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.lower().split()
        if len(fields) != 3:
            raise WaveformError(f"{source}: line {number} holds {len(fields)} fields, a pair needs 3")
        try:
            volts = float(fields[2])
        except ValueError as error:
            raise WaveformError(f"{source}: line {number} holds {fields[2]!r}, not a voltage") from error
        if not math.isfinite(volts) or volts < 0:
            raise WaveformError(f"{source}: line {number} holds {volts} V, not a magnitude")
        pairs[frozenset(fields[:2])] = volts
    if not pairs:
        raise WaveformError(f"{source}: no pair between the title and the end")
    return pairs


def pair_voltage(pairs, first, second):
    """Return the largest voltage between two nets, zero for a net with itself."""
    if first == second:
        return 0.0
    try:
        return pairs[frozenset((first, second))]
    except KeyError:
        raise WaveformError(f"the bench measured no voltage between {first} and {second}") from None


def device_voltages(devices, pairs):
    """Return the largest voltage of each device across its terminal pairs, worst first."""
    results = []
    for device in devices:
        table = MOS_PAIRS if "g" in device.nets and "d" in device.nets else VARACTOR_PAIRS
        worst = None
        for label, first, second in table:
            volts = pair_voltage(pairs, device.nets[first], device.nets[second])
            if worst is None or volts > worst.volts:
                worst = DeviceVoltage(volts, device, label)
        results.append(worst)
    results.sort(key=lambda result: result.volts, reverse=True)
    return results
