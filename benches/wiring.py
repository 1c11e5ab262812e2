# Wiring resistance hand check

import math
import sys
from pathlib import Path

import numpy

from hebrix import spicefile
from hebrix.spice import number


def read(path):
    """Ports, transistors and resistors of the one subcircuit in an extracted netlist."""
    netlist = spicefile.read(path)
    if len(netlist.subcircuits) != 1:
        raise ValueError(f"{path}: {len(netlist.subcircuits)} .subckt where one is wanted")
    for card in netlist.top:
        raise ValueError(f"{card.where}: cannot read the card {card.text[:60]!r} outside the .subckt")
    subcircuit = next(iter(netlist.subcircuits.values()))
    ports, devices, resistors = list(subcircuit.ports), [], []
    for card in subcircuit.cards:
        words = card.words
        head = card.head
        if head.startswith("x") and len(words) >= 6:
            devices.append((words[0], list(words[1:5]), words[5]))
        elif head.startswith("r"):
            if len(words) != 4:
                raise ValueError(f"{card.where}: {words[0]} is no resistor with two nodes and one value")
            value = number(words[3])
            if not value > 0:
                raise ValueError(f"{card.where}: {words[0]} has resistance {words[3]}")
            resistors.append((words[1], words[2], value))
        elif not head.startswith("c"):
            raise ValueError(f"{card.where}: cannot read the card {card.text[:60]!r}")
    if not devices:
        raise ValueError(f"{path}: no .subckt with transistors")
    return ports, devices, resistors


def drops(resistors, port, injected):
    """Node voltages with port at 0 V and the given currents flowing into the nodes: {node: volts}."""
    reached = _reached(resistors, port)
    for node in injected:
        if node not in reached:
            raise ValueError(f"no wiring joins {node} to {port}")
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - {port})
    index = {node: position for position, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        for one, other in ((a, b), (b, a)):
            if one in index:
                conductance[index[one], index[one]] += 1 / value
                if other in index:
                    conductance[index[one], index[other]] -= 1 / value
    current = numpy.zeros(len(nodes))
    for node, amps in injected.items():
        if node in index:
            current[index[node]] += amps
    keep = [index[node] for node in nodes if node in reached]
    volts = numpy.zeros(len(nodes))
    volts[keep] = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current[keep])
    return {node: volts[index[node]] for node in nodes} | {port: 0.0}


def _reached(resistors, port):
    seen, frontier = {port}, [port]
    while frontier:
        node = frontier.pop()
        for a, b, _ in resistors:
            for one, other in ((a, b), (b, a)):
                if one == node and other not in seen:
                    seen.add(other)
                    frontier.append(other)
    return seen


def series_resistance(path, source="S", drain="D"):
    """Equivalent source and drain wiring resistance in ohm, with the current shared equally by the fingers."""
    ports, devices, resistors = read(path)
    for port in (source, drain):
        if port not in ports:
            raise ValueError(f"{path}: no port {port}")
    on_source, on_drain = _reached(resistors, source), _reached(resistors, drain)
    sources, drains = [], []
    for name, nets, _ in devices:
        ends = (nets[0], nets[2])
        if ends[0] in on_source and ends[1] in on_drain:
            sources.append(ends[0]), drains.append(ends[1])
        elif ends[1] in on_source and ends[0] in on_drain:
            sources.append(ends[1]), drains.append(ends[0])
        else:
            raise ValueError(f"{path}: {name} does not sit between {source} and {drain}")
    share = 1.0 / len(devices)
    result = []
    for port, ends in ((source, sources), (drain, drains)):
        injected = {}
        for end in ends:
            injected[end] = injected.get(end, 0.0) + share
        volts = drops(resistors, port, injected)
        result.append(sum(volts[end] for end in ends) * share)
    return tuple(result)


def drift_pct(gm, gmb, gds, source_ohm, drain_ohm):
    """Drain-current loss in percent from series wiring, with Vgs and Vds held at the device's pins outside it."""
    for name, value in (("gm", gm), ("gmb", gmb), ("gds", gds), ("source_ohm", source_ohm), ("drain_ohm", drain_ohm)):
        if not (isinstance(value, float | int) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value!r} is not a finite value of at least 0")
    return 100 * (1 - 1 / (1 + (gm + gmb + gds) * source_ohm + gds * drain_ohm))


def pair_resistance(path, drains=("D1", "D2"), gates=("G1", "G2"), source="S", bulk="B"):
    """Mean source and drain wiring resistance in ohm of each device of a pair, both carrying one current shared equally by their fingers."""
    ports, devices, resistors = read(path)
    for port in (*drains, *gates, source, bulk):
        if port not in ports:
            raise ValueError(f"{path}: no port {port}")
    reach = {port: _reached(resistors, port) for port in (*drains, *gates, source, bulk)}
    for one, other in ((drains[0], drains[1]), (drains[0], source), (drains[1], source)):
        if reach[one] & reach[other]:
            raise ValueError(f"{path}: the wiring joins {one} to {other}")

    # Sort the fingers by drain, leaving out the dummies
    fingers = {drain: [] for drain in drains}
    for name, nets, _ in devices:
        if all(end in reach[source] for end in (nets[0], nets[2])) and nets[1] in reach[bulk]:
            continue
        drain, ends = _finger(reach, nets, drains, gates, source)
        if drain is None:
            raise ValueError(f"{path}: {name} is neither a dummy nor a finger between {source} and {' or '.join(drains)} under its own gate")
        fingers[drain].append(ends)
    for drain, found in fingers.items():
        if not found:
            raise ValueError(f"{path}: no finger on {drain}")

    # Inject one ampere per device, all fingers at once on the shared source
    rise = drops(resistors, source, _injected(fingers, 0))
    result = []
    for drain, found in fingers.items():
        drop = drops(resistors, drain, _injected({drain: found}, 1))
        source_ohm = sum(rise[end] for end, _ in found) / len(found)
        drain_ohm = sum(drop[end] for _, end in found) / len(found)
        result.append((float(source_ohm), float(drain_ohm)))
    return tuple(result)


def _finger(reach, nets, drains, gates, source):
    ends = (nets[0], nets[2])
    for drain, gate in zip(drains, gates):
        for end, other in (ends, ends[::-1]):
            if end in reach[source] and other in reach[drain] and nets[1] in reach[gate]:
                return drain, (end, other)
    return None, None


def _injected(fingers, side):
    injected = {}
    for found in fingers.values():
        for ends in found:
            injected[ends[side]] = injected.get(ends[side], 0.0) + 1.0 / len(found)
    return injected


def offset_shares(gm, gmb, gds, amps, first, second):
    """Source and drain shares in volts of the rise of the second gate over the first that balances a pair, from each device's (source_ohm, drain_ohm)."""
    values = {"gm": gm, "gmb": gmb, "gds": gds, "amps": amps}
    for device, ohms in (("first", first), ("second", second)):
        values |= {f"{device} source_ohm": ohms[0], f"{device} drain_ohm": ohms[1]}
    for name, value in values.items():
        if not (isinstance(value, float | int) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value!r} is not a finite value of at least 0")
    if not gm > 0:
        raise ValueError(f"gm = {gm!r} is not above 0")
    source = (gm + gmb + gds) * amps * (second[0] - first[0]) / gm
    drain = gds * amps * (second[1] - first[1]) / gm
    return source, drain


if __name__ == "__main__":
    source_ohm, drain_ohm = series_resistance(sys.argv[1])
    print(f"source_ohm = {source_ohm:.6g}")
    print(f"drain_ohm = {drain_ohm:.6g}")
