# Resistor network check

import collections
import dataclasses
import re
from pathlib import Path

import numpy

from . import kits, spicefile
from .kits import sg13g2
from .spice import number

TOLERANCE = 0.01

# Typical values of each kit's resistor, in ohm, ohm per square and um
SG13G2_RPPD = {
    "sheet": sg13g2.RESISTOR_SHEET["typ"],
    # rppd subcircuit, rzspec per end, less rqrc with postsim set
    "end": 35.0,
    "end_postsim": 30.5,
    # rppd subcircuit weff (w + 0.006) and the xw of its r3_cmc model (0.006)
    "widen": 0.012,
}
SKY130_XHIGH = {
    # SKY130 combined model library, nominal resistor parameters (sw_sky130_fd_pr__res_xhigh_po_rs, sw_poly_head_res)
    "sheet": 2000.0,
    "head_factor": 1.0,
    # SKY130 combined model library, continuous resistor models, sky130_fd_pr__res_xhigh_po subcircuit
    "shorten": 0.0592,
    "narrow": 0.056,
    "crowding": 0.0672,
    "crowding_width": 0.69,
    "head": 188.2,
    "head_width": 1.41,
}

SG13G2_MODEL = "rppd"
SKY130_MODEL = "sky130_fd_pr__res_xhigh_po"
NAMED_WIDTH = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)")

# Parameters that each card may carry, where any other raises
PARAMETERS = {
    SG13G2_MODEL: {"w", "l", "m", "b", "ps", "postsim", "mm_ok", "trise", "sw_et"},
    SKY130_MODEL: {"w", "l", "m", "mult"},
}
WIRE_PARAMETERS = {"r", "m"}

# Skip capacitors and semiconductors, which pass no current at zero bias, and dot lines
# that change no element. Inductors and sources would join nodes, so they raise.
IGNORED = set("cmdqj")
IGNORED_DOTS = {".param", ".global", ".option", ".options", ".temp"}


# signoff extract keeps the schematic's port names on the .subckt line. Where it splits
# a net into wiring it names the points NET__labelKxtN at device terminals and
# NET__labelKxnN inside the wiring, or NET__a_X_YtN on an unlabelled net, and joins
# them to NET by Rw resistors. Keep such a node apart while a plain resistor touches
# it, since that resistor is its wiring. Join it to NET only where none does.
SPLIT = re.compile(r"(.+?)__(?:label\d+x|a_n?\d+_n?\d+)[tn]\d+")

# Sizes outside this range in um are a unit slip, metres on SKY130 or no suffix on SG13G2
SIZE_RANGE = (0.01, 10000.0)


class NetworkError(Exception):
    """A netlist that can't be read, or a resistance that can't be found in it."""


@dataclasses.dataclass(frozen=True)
class Unit:
    """A kit resistor with w and l in um, count of them in parallel."""

    name: str
    ends: tuple
    model: str
    w: float
    l: float
    count: int = 1
    postsim: bool = False
    line: int = 0

    @property
    def kit(self):
        return "sg13g2" if self.model == SG13G2_MODEL else "sky130a"

    @property
    def ohms(self):
        return unit_resistance(self.kit, self.model, self.w, self.l, self.postsim) / self.count

    @property
    def size(self):
        return self.model, round(self.w, 4), round(self.l, 4)


@dataclasses.dataclass(frozen=True)
class Wire:
    """A plain resistor, such as the extracted wiring."""

    name: str
    ends: tuple
    ohms: float
    line: int = 0


@dataclasses.dataclass
class Netlist:
    path: Path
    cell: str
    ports: tuple
    units: list
    wires: list
    ignored: collections.Counter
    joined: dict

    @property
    def sizes(self):
        """The multiset of (model, w, l) of the kit resistors, with m unrolled."""
        found = collections.Counter()
        for unit in self.units:
            found[unit.size] += unit.count
        return found


@dataclasses.dataclass(frozen=True)
class Pair:
    ends: tuple
    schematic: float
    extracted: float

    @property
    def error(self):
        return (self.extracted - self.schematic) / self.schematic


@dataclasses.dataclass
class Comparison:
    schematic: Netlist
    extracted: Netlist
    pairs: list
    failures: list

    @property
    def passed(self):
        return not self.failures


# Unit values

def unit_resistance(kit_name, model, w, l, postsim=False):
    """The typical resistance in ohm of one kit resistor, w and l in um. A SKY130 per-width name may give w as None."""
    family, named = resistor_model(model)
    kit = _kit(kit_name)
    if family is None or family != kit.devices["resistor"]:
        raise NetworkError(f"{model} is not the resistor of {kit.name}, which is {kit.devices['resistor']}")
    if named is not None:
        if w is not None and abs(w - named) > 0.005:
            raise NetworkError(f"{model} has w = {w:g} where its name gives {named:g}")
        w = named
    for key, value in (("w", w), ("l", l)):
        if not isinstance(value, float | int) or not value > 0:
            raise NetworkError(f"{model}: {key} = {value!r} is no size in um")

    # Add the body and both ends of rppd
    if family == SG13G2_MODEL:
        end = SG13G2_RPPD["end_postsim" if postsim else "end"]
        return SG13G2_RPPD["sheet"] * l / (w + SG13G2_RPPD["widen"]) + 2 * end / w

    # Narrow res_xhigh_po for current crowding below 0.69 um, then add the body and heads
    if postsim:
        raise NetworkError(f"{model} takes no postsim")
    values = SKY130_XHIGH
    width = w - values["narrow"] - values["crowding"] * max(values["crowding_width"] - w, 0.0)
    length = l - values["shorten"]
    if not width > 0 or not length > 0:
        raise NetworkError(f"{model}: w = {w:g} and l = {l:g} leave no body")
    head = values["head_factor"] * values["head"] / (width + values["head_width"])
    return values["sheet"] * length / width + 2 * head


def resistor_model(model):
    """The model family of a kit resistor and the width its name gives, or (None, None) for any other subcircuit."""
    model = model.lower()
    if model in (SG13G2_MODEL, SKY130_MODEL):
        return model, None
    match = NAMED_WIDTH.fullmatch(model)
    if match:
        return SKY130_MODEL, float(f"{match[1]}.{match[2]}")
    return None, None


def _kit(name):
    try:
        return kits.load(name)
    except ValueError as error:
        raise NetworkError(str(error)) from error


# Reading


def read(path):
    """The resistors of the one subcircuit, or the top level, of a netlist. Every card is read or the reading raises."""
    try:
        return _read(spicefile.read(path))
    except spicefile.SpiceFileError as error:
        raise NetworkError(str(error)) from None


def _read(netlist):
    # Take the one subcircuit, or the top level where there is none
    cell, ports, body = "", (), netlist.top
    subcircuits = list(netlist.subcircuits.values())
    if len(subcircuits) > 1:
        raise NetworkError(f"{subcircuits[1].opening.where}: a second .subckt, {subcircuits[1].name}")
    if subcircuits:
        if netlist.top:
            raise NetworkError(f"{netlist.top[0].where}: {netlist.top[0].text[:80]!r}: a card outside .subckt {subcircuits[0].name}")
        cell, ports, body = subcircuits[0].name, tuple(port.lower() for port in subcircuits[0].ports), subcircuits[0].cards

    # Read each element
    units, wires, ignored = [], [], collections.Counter()
    for card in body:
        where = f"{card.where}: {card.text[:80]!r}"
        head = card.head
        if head in IGNORED_DOTS:
            ignored[head] += 1
            continue
        if head.startswith("."):
            raise NetworkError(f"{where}: a control line that this check does not follow")
        letter = head[0]
        if letter == "r":
            element = read_resistor(card, where)
        elif letter == "x":
            element = read_call(card, where)
        elif letter in IGNORED:
            element = None
        else:
            raise NetworkError(f"{where}: an element that this check can't model")
        if element is None:
            ignored[letter] += 1
        elif isinstance(element, Unit):
            units.append(element)
        else:
            wires.append(element)
    units, joined = join_split_nodes(units, wires)
    return Netlist(netlist.path, cell, ports, units, wires, ignored, joined)


def read_call(card, where):
    if not card.positional:
        raise NetworkError(f"{where}: a subcircuit call with no subcircuit")
    family, named = resistor_model(card.positional[-1])
    if family is None:
        return None
    return read_unit(card.name, card.positional[:-1], family, named, card.parameters, where, card.line)


def read_resistor(card, where):
    positional, parameters = card.positional, card.parameters

    # Read a kit resistor written as an R card
    if positional and resistor_model(positional[-1])[0] is not None:
        family, named = resistor_model(positional[-1])
        return read_unit(card.name, positional[:-1], family, named, parameters, where, card.line)

    # Read a plain resistor, R n1 n2 value or R n1 n2 r=value
    unknown = sorted(set(parameters) - WIRE_PARAMETERS)
    if unknown:
        raise NetworkError(f"{where}: a plain resistor with {', '.join(unknown)}")
    if len(positional) == 2 and "r" in parameters:
        value = parameters["r"]
    elif len(positional) == 3 and "r" not in parameters:
        value = positional[2]
    else:
        raise NetworkError(f"{where}: a resistor card that is neither R n1 n2 value nor a kit resistor")
    ohms = _value(value, where, "the resistance")
    if ohms < 0:
        raise NetworkError(f"{where}: a negative resistance")
    count = _count(parameters, where)
    return Wire(card.name, (positional[0].lower(), positional[1].lower()), ohms / count, card.line)


def read_unit(name, nets, family, named, parameters, where, index):
    if len(nets) != 3:
        raise NetworkError(f"{where}: {len(nets)} nets where {family} has two ends and a substrate")
    unknown = sorted(set(parameters) - PARAMETERS[family])
    if unknown:
        raise NetworkError(f"{where}: {family} takes no {', '.join(unknown)}")

    # Convert SG13G2 metres and take SKY130 um as they are
    scale = 1e6 if family == SG13G2_MODEL else 1.0
    sizes = {}
    for key in ("w", "l"):
        if key not in parameters:
            if key == "w" and named is not None:
                continue
            raise NetworkError(f"{where}: no {key}")
        sizes[key] = _value(parameters[key], where, key) * scale
        if not SIZE_RANGE[0] <= sizes[key] <= SIZE_RANGE[1]:
            unit = "metres with a u suffix" if family == SG13G2_MODEL else "um without a suffix"
            raise NetworkError(f"{where}: {key} = {parameters[key]} is {sizes[key]:g} um; {family} takes {unit}")
    if named is not None and "w" in sizes and abs(sizes["w"] - named) > 0.005:
        raise NetworkError(f"{where}: w = {sizes['w']:g} where the name gives {named:g}")

    # Refuse what the unit formula leaves out
    for key in ("b", "trise"):
        if key in parameters and _value(parameters[key], where, key) != 0:
            raise NetworkError(f"{where}: {key} = {parameters[key]} is not modelled here; only straight bars at ambient are")
    postsim = "postsim" in parameters and _value(parameters["postsim"], where, "postsim") != 0

    # The SKY130 subcircuit passes mult to its mismatch terms only, so it does not divide
    return Unit(name, (nets[0].lower(), nets[1].lower()), family, sizes.get("w", named), sizes["l"],
                _count(parameters, where), postsim, index)


def _value(text, where, what):
    try:
        return number(text)
    except ValueError as error:
        raise NetworkError(f"{where}: {what}: {error}") from error


def _count(parameters, where):
    count = _value(parameters.get("m", "1"), where, "m")
    if count < 1 or count != int(count):
        raise NetworkError(f"{where}: m = {parameters['m']} is no whole count")
    return int(count)


def join_split_nodes(units, wires):
    """The units with each split-off end that no wire touches joined to its net, and {node: net} of those joined."""
    wired = {node for wire in wires for node in wire.ends}
    joined = {}
    for unit in units:
        for node in unit.ends:
            match = SPLIT.fullmatch(node)
            if match and node not in wired:
                joined[node] = match[1]
    if not joined:
        return units, joined
    units = [dataclasses.replace(unit, ends=tuple(joined.get(node, node) for node in unit.ends)) for unit in units]
    return units, joined


# Nodal analysis

def resistance(netlist, node_a, node_b):
    """The resistance in ohm between two nodes through the kit resistors and plain resistors."""
    if not isinstance(netlist, Netlist):
        netlist = read(netlist)
    one, other = node_a.lower(), node_b.lower()
    if one == other:
        raise NetworkError(f"{netlist.path}: {node_a} and {node_b} are one node")
    branches = [(unit.ends, unit.ohms) for unit in netlist.units] + [(wire.ends, wire.ohms) for wire in netlist.wires]
    nodes = {node for ends, _ in branches for node in ends}
    for node, given in ((one, node_a), (other, node_b)):
        if node not in nodes:
            raise NetworkError(f"{netlist.path}: no resistor reaches the node {given}")

    # Merge the nodes that zero-ohm resistors short
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for (first, second), ohms in branches:
        if ohms == 0:
            parent[root(first)] = root(second)
    start, end = root(one), root(other)
    if start == end:
        return 0.0

    # Keep the nodes that reach the first node
    neighbours = collections.defaultdict(set)
    for (first, second), ohms in branches:
        first, second = root(first), root(second)
        if ohms > 0 and first != second:
            neighbours[first].add(second)
            neighbours[second].add(first)
    reached, frontier = {start}, [start]
    while frontier:
        for node in neighbours[frontier.pop()] - reached:
            reached.add(node)
            frontier.append(node)
    if end not in reached:
        raise NetworkError(f"{netlist.path}: no resistor path joins {node_a} to {node_b}")

    # Drive one ampere into the first node with the second grounded
    index = {node: position for position, node in enumerate(sorted(reached - {end}))}
    conductance = numpy.zeros((len(index), len(index)))
    for (first, second), ohms in branches:
        first, second = root(first), root(second)
        if ohms == 0 or first == second or first not in reached:
            continue
        siemens = 1.0 / ohms
        for here, there in ((first, second), (second, first)):
            if here in index:
                conductance[index[here], index[here]] += siemens
                if there in index:
                    conductance[index[here], index[there]] -= siemens
    current = numpy.zeros(len(index))
    current[index[start]] = 1.0
    try:
        volts = numpy.linalg.solve(conductance, current)
    except numpy.linalg.LinAlgError as error:
        raise NetworkError(f"{netlist.path}: the network between {node_a} and {node_b} can't be solved: {error}") from error
    ohms = float(volts[index[start]])
    if not numpy.isfinite(ohms) or ohms <= 0:
        raise NetworkError(f"{netlist.path}: {node_a} to {node_b} solves to {ohms!r} ohm")
    return ohms


# Comparison

def devices_only(netlist):
    """The netlist with the extracted wiring of each net shorted and the float resistors dropped.

    Magic splits one net into pieces joined by Rw resistors and ties floating nets to ground through Rfloat ones. Both
    are wiring, not devices, and the bench measures the wiring. With the contact back in each unit, as postsim had
    moved it into the wiring, the network holds the kit resistors alone."""
    wires = [dataclasses.replace(wire, ohms=0.0) if wire.name.lower().startswith("rw") else wire
             for wire in netlist.wires if not wire.name.lower().startswith("rfloat")]
    units = [dataclasses.replace(unit, postsim=False) for unit in netlist.units]
    return dataclasses.replace(netlist, units=units, wires=wires)


def compare(schematic_path, extracted_path, ends, kit_name, tolerance=TOLERANCE, wiring=False):
    """Both netlists' resistance between each pair of ends. The failures name each pair off by more than tolerance and each unmatched resistor.

    Without wiring, the extracted network holds the kit resistors alone, as an LVS comparison would."""
    kit = _kit(kit_name)
    if not 0 < tolerance < 1:
        raise NetworkError(f"tolerance = {tolerance!r} is not a fraction between 0 and 1")
    ends = [tuple(pair) for pair in ends]
    if not ends or any(len(pair) != 2 for pair in ends):
        raise NetworkError(f"ends = {ends!r} is not a list of node pairs")
    schematic, extracted = read(schematic_path), read(extracted_path)
    if not wiring:
        extracted = devices_only(extracted)

    # Check both netlists hold this kit's resistors
    if not schematic.units:
        raise NetworkError(f"{schematic.path}: no {kit.devices['resistor']} in the schematic")
    for netlist in (schematic, extracted):
        for unit in netlist.units:
            if unit.model != kit.devices["resistor"]:
                raise NetworkError(f"{netlist.path}:{unit.line}: {unit.name} is {unit.model}, not the resistor of {kit.name}")
    failures = []
    if schematic.cell.lower() != extracted.cell.lower():
        failures.append(f"the schematic holds {schematic.cell or 'a top level'} and the extraction {extracted.cell or 'a top level'}")

    # Match the resistors by size
    for netlist, only in ((schematic, schematic.sizes - extracted.sizes), (extracted, extracted.sizes - schematic.sizes)):
        for (model, w, l), count in sorted(only.items()):
            where = "schematic" if netlist is schematic else "extraction"
            failures.append(f"{count} x {model} w={w:g} l={l:g} in the {where} only")

    # Compare the resistance between each pair of ends
    pairs = []
    for first, second in ends:
        for netlist in (schematic, extracted):
            for end in (first, second):
                if netlist.cell and end.lower() not in netlist.ports:
                    raise NetworkError(f"{netlist.path}: {end} is not a port of {netlist.cell}")
        pair = Pair((first, second), resistance(schematic, first, second), resistance(extracted, first, second))
        if pair.schematic == 0:
            raise NetworkError(f"{schematic.path}: a zero-ohm path joins {first} to {second} in the schematic")
        pairs.append(pair)
        if abs(pair.error) > tolerance:
            failures.append(f"{first} to {second}: {pair.extracted:.6g} ohm extracted against {pair.schematic:.6g} ohm "
                            f"in the schematic, {100 * pair.error:+.3f} % beyond {100 * tolerance:g} %")
    return Comparison(schematic, extracted, pairs, failures)
