"""The comparator's input pair and tail, found by connectivity, as a subcircuit for the noise bench."""

import argparse
import pathlib
import re
import sys

from penny_gauge.measure import MeasureError

COPY = "comparator_pair"
COPY_PORTS = ("xp", "xn", "inp", "inn", "vdd", "vss")
SIZES = ("w", "l", "nf", "mult", "m")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def body(self):
        return self.nodes[3]

    def size(self):
        """Model and geometry, the figures that set the device's noise and current."""
        return (self.model.lower(),) + tuple(number(self.params.get(key, "1" if key in ("nf", "mult", "m")
                                                                     else "nan")) for key in SIZES)


def number(text):
    """A SPICE number, with or without a scale suffix or quotes; NaN when it is an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip("'\"{} ").lower())
    if not match:
        return float("nan")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def subcircuit(text, name="comparator"):
    """Ports and MOSFETs of one subcircuit in a netlist."""
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise MeasureError(f"subcircuit {name} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[0] in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in re.findall(r"\S+=(?:'[^']*'|\S+)", line))
            if len(positional) == 5 and "fet" in positional[4].lower():
                devices.append(Device(words[0], [node.lower() for node in positional[:4]], positional[4],
                                      params))
    if ports is None:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return ports, devices


def find_pair(text, name="comparator"):
    """Pair devices of each side, the tail devices and the pair's common source node."""
    ports, devices = subcircuit(text, name)
    for port in ("inp", "inn", "ph1d", "vdd", "vss"):
        if port not in ports:
            raise MeasureError(f"subcircuit {name} has no port {port.upper()}")
    sides = {port: [device for device in devices if device.gate == port] for port in ("inp", "inn")}
    for port, found in sides.items():
        if not found:
            raise MeasureError(f"no device of {name} has its gate on {port.upper()}")
    terminals = lambda device: {device.drain, device.source}
    common = set.intersection(*(terminals(device) for side in sides.values() for device in side))
    if len(common) != 1:
        raise MeasureError(f"the devices on INP and INN of {name} share no single source node")
    common = common.pop()
    tail = [device for device in devices if device.gate == "ph1d" and terminals(device) == {common, "vss"}]
    if not tail:
        raise MeasureError(f"no device of {name} with its gate on PH1D connects the pair's source to VSS")
    for device in sides["inp"] + sides["inn"] + tail:
        if device.body != "vss":
            raise MeasureError(f"the body of {device.name} of {name} is not on VSS")
        if any(value != value for value in device.size()[1:]):
            raise MeasureError(f"a size of {device.name} of {name} is not a plain number")
    drains = {port: {(terminals(device) - {common}).pop() for device in found} for port, found in sides.items()}
    if len(drains["inp"]) != 1 or len(drains["inn"]) != 1 or drains["inp"] == drains["inn"]:
        raise MeasureError(f"the INP and INN devices of {name} do not have one drain node a side")
    mismatched = sorted(device.size() for device in sides["inp"]) != sorted(device.size() for device in sides["inn"])
    if mismatched:
        raise MeasureError(f"the INP and INN devices of {name} have unequal sizes")
    return sides["inp"], sides["inn"], tail, common


def copy_lines(text, name="comparator"):
    """The noise copy: pair and tail with their own models and parameters, tail gate at VDD."""
    positive, negative, tail, common = find_pair(text, name)
    lines = [f".subckt {COPY} {' '.join(COPY_PORTS)}"]

    def line(device, drain, gate, source):
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        name = device.name if device.name[0] in "xX" else "X" + device.name
        return f"{name}_copy {drain} {gate} {source} vss {device.model} {params}"

    for device, drain_node in [(device, "xp") for device in positive] + [(device, "xn") for device in negative]:
        gate = "inp" if device in positive else "inn"
        lines.append(line(device, drain_node, gate, "tail"))
    for device in tail:
        lines.append(line(device, "tail", "vdd", "vss"))
    lines.append(".ends")
    return lines


def roles(positive, negative, tail):
    return sorted([("inp",) + device.size() for device in positive] + [("inn",) + device.size() for device in negative]
                  + [("tail",) + device.size() for device in tail])


def check_copy(netlist_text, deck_text, name="comparator"):
    """Fail unless the deck's noise copy holds exactly the pair and tail of the comparator."""
    positive, negative, tail, _ = find_pair(netlist_text, name)
    _, copied = subcircuit(deck_text, COPY)
    by_gate = {gate: [device for device in copied if device.gate == gate] for gate in ("inp", "inn", "vdd")}
    if len(copied) != sum(len(found) for found in by_gate.values()):
        raise MeasureError("the noise copy holds a device with its gate on none of INP, INN and VDD")
    if roles(positive, negative, tail) != roles(by_gate["inp"], by_gate["inn"], by_gate["vdd"]):
        raise MeasureError(f"the noise copy's pair or tail differs from the devices of {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="a netlist that holds the comparator subcircuit")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        lines = copy_lines(pathlib.Path(args.netlist).read_text())
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
