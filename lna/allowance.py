# LNA wiring allowance

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "lna"))

import cells  # noqa: E402
from hebrix import kits, spicefile  # noqa: E402
from hebrix.kits import sg13g2  # noqa: E402
from hebrix.primitives import capacitor  # noqa: E402

BLOCK = "lna"
GROUND = "VSS"
GATE = "G"
KEYS = {"node_capacitance": float, "nodes": list, "gate_capacitance": float, "gates": list, "gate_resistance": dict, "plates": list}


class AllowanceError(Exception):
    pass


def settings(path):
    """The [allowance] table of the parameter file, every key present with a value of its kind."""
    try:
        table = tomllib.loads(Path(path).read_text()).get("allowance")
    except (OSError, ValueError) as error:
        raise AllowanceError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise AllowanceError(f"{path} has no [allowance] table")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise AllowanceError(f"{path}: [allowance] has the unknown keys {', '.join(unknown)}; known are {', '.join(KEYS)}")
    for key, kind in KEYS.items():
        if key not in table:
            raise AllowanceError(f"{path}: [allowance] has no {key}")
        value = table[key]
        if kind is float:
            positive(f"allowance.{key}", value)
        elif not isinstance(value, kind):
            raise AllowanceError(f"allowance.{key} = {value!r} is not a {'list' if kind is list else 'table'}")
        elif kind is list and not all(isinstance(name, str) and name for name in value):
            raise AllowanceError(f"allowance.{key} = {value!r} holds something other than names")
        elif kind is list and len({name.lower() for name in value}) != len(value):
            raise AllowanceError(f"allowance.{key} = {value!r} names an entry twice")
    for role, ohms in table["gate_resistance"].items():
        positive(f"allowance.gate_resistance.{role}", ohms)
    return table


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise AllowanceError(f"{name} = {value!r} is not a positive number")


# Netlist

class Block:
    """The cards of the block's subcircuit, with the instance of each role cell and every net they reach."""

    def __init__(self, netlist, devices):
        if BLOCK not in netlist.subcircuits:
            raise AllowanceError(f"the netlist has no .subckt {BLOCK}")
        self.netlist, self.devices = netlist, devices
        block = netlist.subcircuits[BLOCK]
        self.ports, self.body, self.end = list(block.ports), block.cards, block.closing.line - 1
        self.nets = {net.lower(): net for net in self.ports}
        for card in self.body:
            if not card.head.startswith("."):
                self.nets.update((net.lower(), net) for net in card.nodes)
        if GROUND.lower() not in self.nets:
            raise AllowanceError(f"{BLOCK} has no net {GROUND}")
        self.replaced = {}

    def net(self, name):
        if name.lower() not in self.nets:
            raise AllowanceError(f"{BLOCK} has no net {name} in the netlist")
        return self.nets[name.lower()]

    def instance(self, role):
        """The one card that places the role's cell, and the cell's port names."""
        cell = f"{BLOCK}_{role}"
        placed = [card for card in self.body if card.head.startswith("x") and card.model.lower() == cell]
        if len(placed) != 1:
            raise AllowanceError(f"{BLOCK} places {cell} {len(placed)} times in the netlist, not once")
        if cell not in self.netlist.subcircuits:
            raise AllowanceError(f"the netlist has no .subckt {cell}")
        return placed[0], list(self.netlist.subcircuits[cell].ports)

    def port_net(self, role, port):
        card, ports = self.instance(role)
        if port not in ports:
            raise AllowanceError(f"{BLOCK}_{role} has no port {port}, only {' '.join(ports)}")
        return card.nodes[ports.index(port)]

    def rename(self, role, port, new):
        """Put the role's instance on the net new at port, leaving every other card on the old net."""
        card, ports = self.instance(role)
        if new.lower() in self.nets:
            raise AllowanceError(f"{BLOCK} already has a net {new}")
        words = list(card.words)
        words[1 + ports.index(port)] = new
        self.replaced[card.line - 1] = (card.last - 1, " ".join(words))
        self.nets[new.lower()] = new

    def units(self, role, top, bottom, model):
        """The units of model under the role's instance that join its nets top and bottom."""
        card, _ = self.instance(role)
        return sum(1 for element in self.netlist.flatten(f"{BLOCK}_{role}", self.devices, card.nodes)
                   if (element.model or "").lower() == model and element.nodes == (top, bottom))

    def write(self, elements, title):
        """The netlist with the changed cards and the elements put in before the block's .ends."""
        text, skip = [title], -1
        for index, line in enumerate(self.netlist.lines):
            if index <= skip:
                continue
            if index == self.end:
                text += ["* Wiring allowance"] + [f"{name} {first} {second} {value:.6g}" for name, first, second, value, _ in elements]
            if index in self.replaced:
                skip, line = self.replaced[index]
            text.append(line)
        return "\n".join(text) + "\n"


# Elements

def plate(kit, values):
    """Area in um2 and perimeter in um of one signal unit's bottom plate, the Metal5 that the generator draws under the MIM."""
    region = capacitor.unit_geometry(kit, capacitor.check(kit, values)).bottom.merged()
    return region.area() / 1e6, region.perimeter() / 1e3


def plate_capacitance(kit, values):
    """The capacitance in F to the substrate of one signal unit's bottom plate."""
    area, perimeter = plate(kit, values)
    return sg13g2.METAL5_AREA * area + sg13g2.METAL5_PERIMETER * perimeter


def elements(block, table, roles, kit):
    """The allowance's elements as (name, node, node, value, description), and the roles that lna does not hold."""
    found, missing = [], []
    present = {role: (primitive, values) for _, role, primitive, values in roles}

    def held(role):
        if role in present:
            return True
        if role not in missing:
            missing.append(role)
        return False

    # Load the listed nodes
    for name in table["nodes"]:
        net = block.net(name)
        found.append((f"Cnode_{net}", net, GROUND, table["node_capacitance"], "wiring to VSS"))

    # Load the common-source gates
    for role in filter(held, table["gates"]):
        net = block.port_net(role, GATE)
        found.append((f"Cgate_{role}", net, GROUND, table["gate_capacitance"], f"wiring at the gate of {role}"))

    # Put each gate resistance between the gate's net and the device.
    # Each resistor is named Rw, as the extraction names its wiring, so that the headroom bench joins both nets.
    for role, ohms in table["gate_resistance"].items():
        if not held(role):
            continue
        net = block.port_net(role, GATE)
        inner = f"{net}_wiring"
        block.rename(role, GATE, inner)
        found.append((f"Rwiring_{role}", net, inner, ohms, f"in series with the gate of {role}"))

    # Load each bottom plate's net with the plate's Metal5
    for role in filter(held, table["plates"]):
        primitive, values = present[role]
        if primitive != "capacitor":
            raise AllowanceError(f"{BLOCK}.{role} is a {primitive}, not a capacitor with a bottom plate")
        area, perimeter = plate(kit, values)
        groups = values["units"]
        for group, count in enumerate(groups, 1):
            top, bottom = block.port_net(role, f"TOP{group}"), block.port_net(role, f"BOT{group}")
            drawn = block.units(role, top, bottom, kit.devices["capacitor"])
            if drawn != count:
                raise AllowanceError(f"the netlist's {BLOCK}_{role} holds {drawn} units from {top} to {bottom} where the parameters "
                                     f"give {count}; run make lna")
            farad = count * plate_capacitance(kit, values)
            name = f"Cplate_{role}" if len(groups) == 1 else f"Cplate_{role}_{group}"
            found.append((name, bottom, GROUND, farad,
                          f"bottom plate of {role}, {count} unit{'s' * (count != 1)} of {area:.2f} um2 and {perimeter:.2f} um of Metal5"))
    return found, missing


def build(netlist, params=cells.PARAMS):
    """Write the allowance netlist beside netlist and return its path."""
    netlist, params = Path(netlist), Path(params)
    table = settings(params)
    kit = kits.load(cells.KIT)
    try:
        block = Block(spicefile.read(netlist), kit.devices.values())
        roles = [entry for entry in cells.roles(params) if entry[0] == BLOCK]
    except (OSError, ValueError) as error:
        raise AllowanceError(str(error)) from None
    try:
        found, missing = elements(block, table, roles, kit)
    except ValueError as error:
        raise AllowanceError(str(error)) from None

    # Refuse a role that the block does not hold, then report each element
    if missing:
        raise AllowanceError(f"the [allowance] table names {', '.join(missing)}, which {BLOCK} does not hold")
    for name, first, second, value, description in found:
        unit = ("ohm", 1) if name.startswith("R") else ("fF", 1e15)
        print(f"allowance: {name} {first} {second} {value * unit[1]:.4g} {unit[0]}, {description}")

    path = netlist.with_name(f"{netlist.stem}_allowance.spice")
    path.write_text(block.write(found, f"* {BLOCK} with the wiring allowance, written by lna/allowance.py from {netlist.name} "
                                       f"and the [allowance] table of {params.name}"))
    print(f"allowance: wrote {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python lna/allowance.py")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--netlist", help="the schematic netlist of lna (default OUT/lna/spice/lna.spice)")
    parser.add_argument("--params", default=str(cells.PARAMS))
    arguments = parser.parse_args(argv)
    netlist = arguments.netlist or Path(arguments.out) / "lna" / "spice" / f"{BLOCK}.spice"
    try:
        build(netlist, arguments.params)
    except AllowanceError as error:
        print(f"lna/allowance.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
