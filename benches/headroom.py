# Saturation headroom bench

import math
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hebrix import spice, spicefile  # noqa: E402

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Kit subcircuits that a cell may call besides the MOS; a call of any other subcircuit that the netlist does not define fails
DEVICES = MODELS + ("rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NET = re.compile(r"[^\s=(),'\"]+")
EXPRESSION = re.compile(r"[\w.+\-*/() ]+")
TIMEOUT = 600
QUANTITIES = ("vds", "vdss", "ids")

# Magic splits an extracted net into pieces NET__labelKxtN and NET__labelKxnN, or
# NET__a_X_YtN on an unlabelled net, and joins them with Rw wiring resistors
SPLIT = re.compile(r"(.+?)__(?:label\d+x|a_n?\d+_n?\d+)[tn]\d+")


class Failure(Exception):
    pass


# Description

def description(path):
    """Cell, ports, sources and devices of a bench description, checked."""
    try:
        given = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read the bench description {path}: {error}")
    _keys(given, {"cell", "ports", "sources", "devices"}, {"cell", "ports", "sources", "devices"}, "the description")
    cell = given["cell"]
    if not (isinstance(cell, str) and NET.fullmatch(cell)):
        raise Failure(f"cell {cell!r} is not a cell name")

    # Check the ports
    ports = given["ports"]
    if not (isinstance(ports, list) and ports and all(isinstance(port, str) and NET.fullmatch(port) for port in ports)):
        raise Failure(f"ports {ports!r} is not a list of port names")
    if len({port.lower() for port in ports}) != len(ports) or "0" in ports:
        raise Failure(f"ports {ports!r} repeats a name or holds ground")

    # Check that each port has one source
    sources = given["sources"]
    if not (isinstance(sources, list) and all(isinstance(source, dict) for source in sources)):
        raise Failure("sources is not a list of tables")
    driven = []
    for index, source in enumerate(sources):
        where = f"source {index + 1}"
        _keys(source, {"port"}, {"port", "volts", "amps", "against"}, where)
        if ("volts" in source) == ("amps" in source):
            raise Failure(f"{where} needs one of volts or amps")
        if source["port"] not in ports:
            raise Failure(f"{where} drives {source['port']!r}, which is not a port")
        if source.get("against", "0") not in ports + ["0"] or source.get("against") == source["port"]:
            raise Failure(f"{where} is against {source['against']!r}, which is not another port or 0")
        _value(source.get("volts", source.get("amps")), where)
        driven.append(source["port"])
    if sorted(driven) != sorted(ports):
        raise Failure(f"the sources drive {sorted(driven)}, but each of the ports {ports} needs one source")

    # Check the devices
    devices = given["devices"]
    if not (isinstance(devices, list) and devices and all(isinstance(device, dict) for device in devices)):
        raise Failure("devices is not a list of tables")
    for index, device in enumerate(devices):
        where = f"device {index + 1}"
        _keys(device, {"name", "drain", "gate", "source"}, {"name", "drain", "gate", "source", "model"}, where)
        if not (isinstance(device["name"], str) and NAME.fullmatch(device["name"])):
            raise Failure(f"{where} has the name {device['name']!r}, which is not a plain name")
        for key in ("drain", "gate", "source"):
            if not (isinstance(device[key], str) and NET.fullmatch(device[key])):
                raise Failure(f"{where} has the {key} {device[key]!r}, which is not a net name")
        if device.get("model", MODELS[0]) not in MODELS:
            raise Failure(f"{where} has the model {device['model']!r}, which is none of {', '.join(MODELS)}")
    names = [device["name"].lower() for device in devices]
    if len(set(names)) != len(names):
        raise Failure(f"the device names {[device['name'] for device in devices]} repeat")
    return given


def _keys(table, required, allowed, where):
    missing, unknown = required - table.keys(), table.keys() - allowed
    if missing:
        raise Failure(f"{where} lacks {', '.join(sorted(missing))}")
    if unknown:
        raise Failure(f"{where} has the unknown keys {', '.join(sorted(unknown))}")


def _value(value, where):
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) or isinstance(value, str) and EXPRESSION.fullmatch(value)):
        raise Failure(f"{where} has the value {value!r}, which is neither a number nor a plain expression")


# Netlist

def flatten(netlist, cell):
    """MOS instances of a cell as (path, model, drain, gate, source, bulk), and its Rw wires, in lower case."""
    devices, wires = [], []
    for element in netlist.flatten(cell, DEVICES):
        name = "xdut." + ".".join(element.path).lower()
        nodes = [node.lower() for node in element.nodes]
        model = (element.model or "").lower()
        if model in MODELS:
            if len(nodes) != 4:
                raise Failure(f"{element.card.where}: {name} has {len(nodes)} nodes where {model} has 4")
            devices.append((name, model, *nodes))
        elif element.card.head.startswith("rw"):
            wires.append(tuple(nodes))
    return devices, wires


class Nets:
    """Extracted node pieces joined into nets through Rw wires and their split names."""

    def __init__(self, ports, devices, wires):
        self.parent = {port: port for port in ports}
        for first, second in wires:
            self.join(first, second)
        for device in devices:
            for node in device[2:]:
                self.root(node)
        for node in list(self.parent):
            match = SPLIT.fullmatch(node)
            if match:
                self.join(node, match[1])

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def find(given, path):
    """The instances that each described device matches, checked for ambiguity."""
    netlist = spicefile.read(path)
    cell = given["cell"].lower()
    if cell not in netlist.subcircuits:
        raise Failure(f"the netlist has no .subckt {given['cell']}")
    ports = [port.lower() for port in netlist.subcircuits[cell].ports]
    if ports != [port.lower() for port in given["ports"]]:
        raise Failure(f"{given['cell']} has the ports {' '.join(ports)} in the netlist, not {' '.join(given['ports'])}")
    devices, wires = flatten(netlist, cell)
    nets = Nets(ports, devices, wires)

    # Refuse named nets that are missing or joined
    named = {port.lower() for port in given["ports"]}
    named |= {device[key].lower() for device in given["devices"] for key in ("drain", "gate", "source")}
    for net in sorted(named):
        if net not in nets.parent:
            raise Failure(f"the net {net} is not in {given['cell']}")
    for net in sorted(named):
        joined = sorted(other for other in named if other != net and nets.root(other) == nets.root(net))
        if joined:
            raise Failure(f"the netlist joins the net {net} to {', '.join(joined)}")

    # Match drain and source either way round. Extraction orients each finger by itself.
    found, owner = {}, {}
    for device in given["devices"]:
        drain, gate, source = (nets.root(device[key].lower()) for key in ("drain", "gate", "source"))
        matched = [
            (path, model) for path, model, drain_node, gate_node, source_node, _ in devices
            if nets.root(gate_node) == gate and sorted((nets.root(drain_node), nets.root(source_node))) == sorted((drain, source))
            and model == device.get("model", model)
        ]
        if not matched:
            raise Failure(f"no MOS instance of {given['cell']} has drain {device['drain']}, gate {device['gate']} and source {device['source']}")
        models = sorted({model for _, model in matched})
        if len(models) > 1:
            raise Failure(f"{device['name']} matches instances of {' and '.join(models)}, so the description must give its model")
        for path, _ in matched:
            if path in owner:
                raise Failure(f"{device['name']} and {owner[path]} both match {path}")
            owner[path] = device["name"]
        found[device["name"]] = [(path, models[0]) for path, _ in matched]
    return found


# Simulation

def deck(given, header, netlist, found, corner):
    """The ngspice deck that biases the cell and reads vds, vdss and ids of every matched instance."""
    node = {port: f"port_{port.lower()}" for port in given["ports"]}
    node["0"] = "0"
    lines = [f"* headroom of {given['cell']} at {corner}", f'.include "{header}"', f'.include "{netlist}"']
    lines.append(f"xdut {' '.join(node[port] for port in given['ports'])} {given['cell']}")

    # Bias the ports. A current flows from its reference into its port.
    for index, source in enumerate(given["sources"]):
        value = source.get("volts", source.get("amps"))
        value = f"'{value}'" if isinstance(value, str) else repr(float(value))
        port, against = node[source["port"]], node[source.get("against", "0")]
        if "volts" in source:
            lines.append(f"vsource{index} {port} {against} {value}")
        else:
            lines.append(f"isource{index} {against} {port} {value}")

    # Read vds, vdss and ids of each instance. The kit's subcircuit holds its PSP device as N<model>.
    lines += [".control", "op"]
    instances = [(path, model) for matched in found.values() for path, model in matched]
    for index, (path, model) in enumerate(instances):
        for quantity in QUANTITIES:
            lines.append(f"let {quantity}_{index} = @n.{path}.n{model}[{quantity}]")
    lines += [f"print {quantity}_{index}" for index in range(len(instances)) for quantity in QUANTITIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", instances


def simulate(text, count, folder):
    """The vds and vdss in volts and ids in amperes of each instance, from a deck run in ngspice on one thread."""
    (folder / "headroom.sp").write_text(text)
    names = [f"{quantity}_{index}" for index in range(count) for quantity in QUANTITIES]
    found = spice.run("headroom.sp", folder, names, timeout=TIMEOUT, log="headroom.log").figures
    return [tuple(found[f"{quantity}_{index}"] for quantity in QUANTITIES) for index in range(count)]


def main(arguments):
    if len(arguments) != 1:
        raise Failure("usage: headroom.py DESCRIPTION.toml")
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise Failure(f"{', '.join(missing)} not set, as signoff sets it for a command bench")
    header, netlist, folder = (Path(os.environ[name]) for name in ENVIRONMENT)
    for path in (header, netlist):
        if not path.is_file():
            raise Failure(f"{path} is not a file")
    if not folder.is_dir():
        raise Failure(f"{folder} is not a folder")
    given = description(arguments[0])

    # Find the devices and simulate
    found = find(given, netlist)
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    text, instances = deck(given, header.resolve(), netlist.resolve(), found, corner)
    values = dict(zip((path for path, _ in instances), simulate(text, len(instances), folder)))

    # Print the least headroom and the drain current of each device, summed over its instances
    for device in given["devices"]:
        name = device["name"]
        margins = sorted((1000 * (values[path][0] - values[path][1]), path) for path, _ in found[name])
        least, path = margins[0]
        if len(margins) > 1:
            print(f"{name} matches {len(margins)} instances from {least:.3f} to {margins[-1][0]:.3f} mV, and the least, at {path}, is reported")
        else:
            print(f"{name} is {path}")
        print(f"headroom_{name}_mv = {least:.3f}")
        print(f"current_{name}_ma = {1000 * sum(abs(values[path][2]) for path, _ in found[name]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (Failure, spice.SpiceError, spicefile.SpiceFileError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
