# LNA wiring budget

import argparse
import collections
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "lna"))

import allowance  # noqa: E402
import cells  # noqa: E402
from hebrix import kits, network, spice, spicefile  # noqa: E402
from parasitics import owner  # noqa: E402
from schematics import LNA  # noqa: E402

NETLIST = ROOT / "build" / "signoff" / "lna" / "netlists" / "lna.spice"
BLOCK = allowance.BLOCK
GROUND = allowance.GROUND
KIT = kits.load(cells.KIT)

# Ports of each kit device in the order of its card, and the schematic pin of each
PORTS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "capacitor": ("top", "bottom"),
         "resistor": ("a", "b", "substrate")}
PINS = {"D": "d", "G": "g", "S": "s", "B": "b", "TOP1": "top", "BOT1": "bottom"}


class BudgetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A plain capacitor, such as the extracted wiring."""

    name: str
    ends: tuple
    farads: float
    line: int


@dataclasses.dataclass(frozen=True)
class Device:
    """A kit device by its kind, with the extracted node on each port."""

    name: str
    kind: str
    nodes: dict
    parameters: dict
    line: int


@dataclasses.dataclass
class Extraction:
    path: Path
    wires: list
    capacitors: list
    devices: list

    @property
    def nets(self):
        ends = [end for element in self.wires + self.capacitors for end in element.ends]
        ends += [node for device in self.devices for node in device.nodes.values()]
        return {owner(node).lower() for node in ends}


@dataclasses.dataclass(frozen=True)
class Item:
    kind: str
    name: str
    value: float
    budget: float
    detail: str

    @property
    def passed(self):
        return self.value <= self.budget

    @property
    def share(self):
        return self.value / self.budget


# Reading

def read(path):
    """The wiring resistors, wiring capacitors and kit devices of the flat .subckt lna. Any other card raises."""
    try:
        netlist = spicefile.read(path)
    except spicefile.SpiceFileError as error:
        raise BudgetError(str(error)) from None

    # Take the one flat subcircuit
    subcircuits = list(netlist.subcircuits.values())
    if not subcircuits:
        raise BudgetError(f"{netlist.path}: no .subckt {BLOCK}")
    if subcircuits[0].name.lower() != BLOCK:
        raise BudgetError(f"{subcircuits[0].opening.where}: a .subckt other than {BLOCK}")
    if len(subcircuits) > 1:
        raise BudgetError(f"{subcircuits[1].opening.where}: a second .subckt where the extraction is flat")
    if netlist.top:
        raise BudgetError(f"{netlist.top[0].where}: {netlist.top[0].text[:80]!r}: a card outside .subckt {BLOCK}")

    # Read each element
    models = {model.lower(): kind for kind, model in KIT.devices.items()}
    wires, capacitors, devices = [], [], []
    for card in subcircuits[0].cards:
        where = f"{card.where}: {card.text[:80]!r}"
        words = card.words
        head = card.head
        if head[0] in "rc":
            if len(words) != 4:
                raise BudgetError(f"{where}: no two-node element with one value")
            value = _value(words[3], where)
            ends = (words[1], words[2])
            if head[0] == "r":
                wires.append(network.Wire(words[0], ends, value, card.line))
            else:
                capacitors.append(Capacitor(words[0], ends, value, card.line))
        elif head[0] == "x":
            devices.append(_device(card, models, where))
        else:
            raise BudgetError(f"{where}: an element that this check does not read")
    return Extraction(netlist.path, wires, capacitors, devices)


def _value(text, where):
    try:
        value = spice.number(text)
    except ValueError as error:
        raise BudgetError(f"{where}: {error}") from None
    if value < 0:
        raise BudgetError(f"{where}: a negative value")
    return value


def _device(card, models, where):
    model = card.positional[-1].lower() if card.positional else ""
    if model not in models:
        raise BudgetError(f"{where}: {model or 'no model'} is none of the kit's devices {', '.join(KIT.devices.values())}")
    kind = models[model]
    if len(card.positional) - 1 != len(PORTS[kind]):
        raise BudgetError(f"{where}: {len(card.positional) - 1} nodes where {model} has {len(PORTS[kind])}")
    return Device(card.name, kind, dict(zip(PORTS[kind], card.positional[:-1])), card.parameters, card.line)


# Schematic

def pins(role):
    """The schematic's net on each pin of a role's cell, by the device port."""
    for _, name, nets in LNA["cells"]:
        if name == role:
            return {PINS[pin]: net for pin, net in nets.items() if pin in PINS}
    raise BudgetError(f"the schematic of {BLOCK} has no role {role}")


def instances(extraction, role, kind):
    """The extracted devices of a role, found by the nets on their ports. A MOS finger may have drain and source swapped."""
    nets = {port: net.lower() for port, net in pins(role).items()}
    found = []
    for device in extraction.devices:
        if device.kind != kind:
            continue
        placed = {port: owner(node).lower() for port, node in device.nodes.items()}
        if kind in ("nmos", "pmos"):
            if placed["g"] == nets["g"] and {placed["d"], placed["s"]} == {nets["d"], nets["s"]}:
                found.append(device)
        elif all(placed[port] == nets[port] for port in PORTS[kind]):
            found.append(device)
    if not found:
        wanted = " ".join(f"{port} on {net}" for port, net in pins(role).items())
        raise BudgetError(f"{extraction.path}: no {KIT.devices[kind]} with {wanted}, which {role} would be")
    return found


# Measures

def capacitance(extraction, net):
    """The wiring capacitance in F from any piece of the net to VSS, and the coupling to every other net."""
    key = net.lower()
    if key not in extraction.nets:
        raise BudgetError(f"{extraction.path}: no net {net}")
    ground = coupling = 0.0
    found = 0
    for capacitor in extraction.capacitors:
        first, second = (owner(node).lower() for node in capacitor.ends)
        if key not in (first, second) or first == second:
            continue
        if GROUND.lower() in (first, second):
            ground += capacitor.farads
            found += 1
        else:
            coupling += capacitor.farads
    if not found:
        raise BudgetError(f"{extraction.path}: net {net} has no wiring capacitor to {GROUND}; extract it with parasitics rc")
    return ground, coupling


def plate(width, length):
    """The Metal5 capacitance in F of one unit's bottom plate as the generator draws it for a MIM of width and length in um."""
    try:
        return allowance.plate_capacitance(KIT, {"w": width, "l": length, "units": [1]})
    except ValueError as error:
        raise BudgetError(str(error)) from None


def plates(extraction, roles):
    """Each listed capacitor's bottom plates as {role: (net, units, farads)}, from the MIM sizes in the netlist."""
    found = {}
    for role in roles:
        units = instances(extraction, role, "capacitor")
        farads = 0.0

        # Draw each unit's plate at the MIM size that the netlist gives
        for unit in units:
            width, length = (round(_value(unit.parameters.get(key, ""), f"{extraction.path}:{unit.line}: {key}") * 1e6, 4)
                             for key in ("w", "l"))
            farads += plate(width, length)
        found[role] = (pins(role)["bottom"], len(units), farads)
    return found


def resistance(extraction, net, sources, sinks):
    """The resistance in ohm of the net's wiring from the source nodes tied together to the sink nodes tied together."""
    wires = [network.Wire(wire.name, tuple(node.lower() for node in wire.ends), wire.ohms, wire.line)
             for wire in extraction.wires if all(owner(node).lower() == net.lower() for node in wire.ends)]
    sources, sinks = sorted({node.lower() for node in sources}), sorted({node.lower() for node in sinks})
    if set(sources) & set(sinks):
        return 0.0, len(wires)

    # Tie each group with zero-ohm wires, which the nodal solve merges
    ties = [network.Wire("tie", (group[0], node), 0.0) for group in (sources, sinks) for node in group[1:]]
    netlist = network.Netlist(extraction.path, BLOCK, (), [], wires + ties, collections.Counter(), {})

    # Solve with one ampere into the sources and the sinks grounded
    try:
        return network.resistance(netlist, sources[0], sinks[0]), len(wires)
    except network.NetworkError as error:
        raise BudgetError(f"net {net}: {error}") from None


# Items

def gate(role):
    net = pins(role).get("g")
    if net is None:
        raise BudgetError(f"{role} is no MOS device in the schematic of {BLOCK}")
    return net


def wiring(extraction, kind, net, budget, label, drawn):
    """The net's capacitance to VSS less the listed plates on it, against the budget."""
    ground, coupling = capacitance(extraction, net)

    # Take the drawn plates off the total. Magic hands each piece of a net a share of the net's lumped capacitance, the
    # Metal5 under each MIM included, so no element of the netlist holds a plate alone.
    held = [(role, farads) for role, (plated, _, farads) in drawn.items() if plated.lower() == net.lower()]
    less = "".join(f" less the {role} plate {farads * 1e15:.2f} fF" for role, farads in held)
    detail = f"to {GROUND} {ground * 1e15:.2f} fF{less}, coupling to other nets {coupling * 1e15:.2f} fF not counted"
    return Item(kind, label, ground - sum(farads for _, farads in held), budget, detail)


def gate_path(extraction, role, budget, roles):
    """The wiring resistance from the coupling capacitor's terminal on the role's gate net to the gates of all its fingers."""
    primitive, values = roles.get(role, ("", {}))
    if primitive != "mos":
        raise BudgetError(f"the parameters give no MOS device {BLOCK}.{role}")
    fingers = instances(extraction, role, values["kind"])
    net = gate(role)

    # Find the one capacitor terminal that the schematic puts on the gate net
    placed = {name for _, name, _ in LNA["cells"]}
    terminals = [(name, port) for name, (kind, _) in roles.items() if kind == "capacitor" and name in placed
                 for port, pinned in pins(name).items() if pinned == net]
    if len(terminals) != 1:
        raise BudgetError(f"the schematic puts {len(terminals)} capacitor terminals on {net}, not one")
    capacitor, port = terminals[0]
    units = instances(extraction, capacitor, "capacitor")

    # Tie the capacitor's units and the device's fingers, each group to itself
    ohms, count = resistance(extraction, net, [unit.nodes[port] for unit in units], [finger.nodes["g"] for finger in fingers])
    detail = (f"{capacitor}'s {len(units)} {port} terminal{'s' * (len(units) != 1)} to the gates of {len(fingers)} "
              f"finger{'s' * (len(fingers) != 1)}, through {count} wiring resistors of {net}")
    return Item("gate resistance", role, ohms, budget, detail)


def items(extraction, table, params):
    """The budgeted items of the extraction against the [allowance] table, and the drawn plates."""
    roles = {role: (primitive, values) for block, role, primitive, values in cells.roles(params) if block == BLOCK}
    drawn = plates(extraction, table["plates"])
    found = [wiring(extraction, "node capacitance", net, table["node_capacitance"], net, drawn) for net in table["nodes"]]
    found += [wiring(extraction, "gate capacitance", gate(role), table["gate_capacitance"], f"{gate(role)} ({role})", drawn)
              for role in table["gates"]]
    found += [gate_path(extraction, role, ohms, roles) for role, ohms in table["gate_resistance"].items()]
    return found, drawn


def worst(found, kind):
    """The item of a kind nearest to or furthest over its budget."""
    return max((item for item in found if item.kind == kind), key=lambda item: item.share)


def check(netlist, params=cells.PARAMS):
    """The budgeted items and the drawn plates of an extracted netlist."""
    try:
        table = allowance.settings(params)
    except allowance.AllowanceError as error:
        raise BudgetError(str(error)) from None
    extraction = read(netlist)

    # Turn a parameter file that cells can't read into a failure of the check
    try:
        return items(extraction, table, params)
    except (OSError, ValueError) as error:
        raise BudgetError(str(error)) from None


# Report

def show(value, kind):
    return f"{value:.2f} ohm" if kind == "gate resistance" else f"{value * 1e15:.2f} fF"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python lna/budget.py")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="the netlist that signoff extracts for lna")
    parser.add_argument("--params", default=str(cells.PARAMS))
    arguments = parser.parse_args(argv)
    print(f"budget: reading {arguments.netlist} against the [allowance] table of {arguments.params}")
    try:
        found, drawn = check(arguments.netlist, arguments.params)
    except BudgetError as error:
        print(f"lna/budget.py: {error}", file=sys.stderr)
        return 1

    # Report the plates, which the netlist lumps with the wiring
    print(f"budget: capacitance is the Cw from a net's pieces to {GROUND}; coupling to other nets is printed beside it and not counted")
    print("budget: the netlist lumps each MIM's bottom plate into its net's Cw to VSS, so it can't give the plate apart; "
          "the plate below is the drawn Metal5 that the allowance adds, and it is taken off its net's total")
    for role, (net, units, farads) in drawn.items():
        print(f"plate {role} on {net}: {farads * 1e15:.2f} fF drawn in {units} unit{'s' * (units != 1)}")

    # Report each item, then the worst of each kind
    for kind in dict.fromkeys(item.kind for item in found):
        for item in found:
            if item.kind == kind:
                verdict = "pass" if item.passed else "FAIL"
                print(f"{kind} {item.name}: {show(item.value, kind)} of {show(item.budget, kind)}, {verdict} ({item.detail})")
        item = worst(found, kind)
        print(f"{kind} worst: {item.name} at {100 * item.share:.0f} % of its budget")
    missed = [item for item in found if not item.passed]
    if missed:
        print(f"budget: {len(missed)} of {len(found)} items over budget: {', '.join(f'{item.kind} {item.name}' for item in missed)}")
        return 1
    print(f"budget: all {len(found)} items within budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
