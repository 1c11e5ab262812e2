# SPICE netlist reader

import dataclasses
import re
from pathlib import Path

# Cut a line at ; or at a $ after white space, where ngspice starts a trailing comment
COMMENT = re.compile(r";|\s\$")
EQUALS = re.compile(r"\s*=\s*")

# Nodes of each element letter other than a subcircuit call
TERMINALS = {**dict.fromkeys("rcldvibfh", 2), **dict.fromkeys("meg", 4)}
GROUND = ("0", "gnd")


class SpiceFileError(ValueError):
    """A netlist that can't be read, named by its file and line."""


@dataclasses.dataclass(frozen=True)
class Card:
    """One card with its continuation lines joined, and the numbers of its first and last line."""

    path: Path
    line: int
    last: int
    words: tuple
    positional: tuple
    parameters: dict

    @property
    def name(self):
        return self.words[0]

    @property
    def head(self):
        return self.words[0].lower()

    @property
    def text(self):
        return " ".join(self.words)

    @property
    def where(self):
        return f"{self.path}:{self.line}"

    @property
    def model(self):
        """The subcircuit that an X card calls, or None for any other card."""
        return self.call()[1] if self.head.startswith("x") else None

    @property
    def nodes(self):
        """The nodes of an element card, every positional word but the last of an X card."""
        if self.head.startswith("x"):
            return self.call()[0]
        count = TERMINALS.get(self.head[0])
        if count is None:
            raise SpiceFileError(f"{self.where}: {self.name} is no element whose nodes the reader knows")
        if len(self.positional) < count:
            raise SpiceFileError(f"{self.where}: {self.name} has {len(self.positional)} nodes where it needs {count}")
        return self.positional[:count]

    def call(self):
        """The nodes and the subcircuit of an X card."""
        if len(self.positional) < 2:
            raise SpiceFileError(f"{self.where}: {self.name} names no nodes or no subcircuit")
        return self.positional[:-1], self.positional[-1]


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    cards: tuple
    opening: Card
    closing: Card


@dataclasses.dataclass(frozen=True)
class Element:
    """A card under a flattened cell, with its instance path and the nodes it reaches there."""

    card: Card
    path: tuple
    nodes: tuple
    model: str


@dataclasses.dataclass(frozen=True)
class Netlist:
    path: Path
    lines: tuple
    cards: tuple
    subcircuits: dict
    top: tuple

    def subcircuit(self, name):
        found = self.subcircuits.get(name.lower())
        if found is None:
            raise SpiceFileError(f"{self.path}: no .subckt {name}")
        return found

    def calls(self, card, devices):
        """The subcircuit of the file that an X card calls, or None for a device; any other name raises."""
        model = card.model.lower()
        if model in self.subcircuits:
            return self.subcircuits[model]
        if model in devices:
            return None
        raise SpiceFileError(f"{card.where}: {card.name} calls {card.model}, which is neither a .subckt of the file nor a device")

    def ordered(self, devices):
        """Every subcircuit, each after those it calls, otherwise in the order of the file."""
        devices = {device.lower() for device in devices}
        found, stack = {}, []

        def visit(subcircuit):
            key = subcircuit.name.lower()
            if key in found:
                return
            if key in stack:
                raise SpiceFileError(f"{subcircuit.opening.where}: .subckt {subcircuit.name} calls itself through {' '.join(stack)}")
            stack.append(key)
            for card in subcircuit.cards:
                if card.head.startswith("x") and (called := self.calls(card, devices)):
                    visit(called)
            stack.pop()
            found[key] = subcircuit

        for subcircuit in self.subcircuits.values():
            visit(subcircuit)
        return list(found.values())

    def flatten(self, cell, devices, nodes=None):
        """The cards under cell with every call of a subcircuit opened, ending at the devices.

        The cell's ports take the nodes given, or their own names. A net inside an instance is named by the instance
        path and the net, joined by dots."""
        top = self.subcircuit(cell)
        devices = {device.lower() for device in devices}
        shared = set(GROUND) | {word.lower() for card in self.top if card.head == ".global" for word in card.words[1:]}
        found = []

        def walk(subcircuit, outer, path, chain):
            local = dict(zip((port.lower() for port in subcircuit.ports), outer))
            prefix = "".join(f"{name}." for name in path)

            def node(word):
                key = word.lower()
                return local.get(key, word if key in shared else prefix + word)

            for card in subcircuit.cards:
                if card.head.startswith("."):
                    continue
                joined = tuple(node(word) for word in card.nodes)
                called = self.calls(card, devices) if card.head.startswith("x") else None
                if called is None:
                    found.append(Element(card, (*path, card.name), joined, card.model))
                    continue
                if called.name.lower() in chain:
                    raise SpiceFileError(f"{card.where}: {card.name} calls {called.name}, which calls itself through {' '.join(chain)}")
                if len(joined) != len(called.ports):
                    raise SpiceFileError(f"{card.where}: {card.name} gives {len(joined)} nodes for the {len(called.ports)} ports of {called.name}")
                walk(called, joined, (*path, card.name), (*chain, called.name.lower()))

        walk(top, tuple(nodes) if nodes is not None else top.ports, (), (top.name.lower(),))
        return found


def split(words, where):
    """The positional words after the name and the parameters of an element card. A positional word after a parameter raises."""
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            key = key.lower()
            if not key or not value or key in parameters:
                raise SpiceFileError(f"{where}: the parameter {word!r} is empty or given twice")
            parameters[key] = value
        elif parameters:
            raise SpiceFileError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word)
    return tuple(positional), parameters


def card(path, first, last, text):
    words = tuple(EQUALS.sub("=", text).split())
    where = f"{path}:{first}"
    if words[0].startswith("."):
        return Card(path, first, last, words, tuple(word for word in words[1:] if "=" not in word), {})
    return Card(path, first, last, words, *split(words, where))


def parse(text, path):
    """The cards and subcircuits of a netlist's text; path names it in every message."""
    lines = text.splitlines()

    # Join continuation lines and drop comments
    joined = []
    for number, raw in enumerate(lines, 1):
        line = COMMENT.split(raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SpiceFileError(f"{path}:{number}: a continuation before any card: {raw.strip()!r}")
            first, _, before = joined[-1]
            joined[-1] = (first, number, f"{before} {line[1:]}")
        else:
            joined.append((number, number, line))
    cards = tuple(card(path, first, last, line) for first, last, line in joined)

    # Gather the subcircuits, which may be called before they are defined
    subcircuits, top, opened, body, ended = {}, [], None, [], None
    for found in cards:
        if ended:
            raise SpiceFileError(f"{found.where}: {found.name} follows the .end of line {ended.line}")
        if found.head == ".subckt":
            name = found.positional[0] if found.positional else ""
            if opened:
                raise SpiceFileError(f"{found.where}: .subckt {name} opens inside .subckt {opened.positional[0]}")
            if not name:
                raise SpiceFileError(f"{found.where}: a .subckt with no name")
            earlier = subcircuits.get(name.lower())
            if earlier:
                raise SpiceFileError(f"{found.where}: .subckt {name} is defined twice, first at line {earlier.opening.line}")
            opened, body = found, []
        elif found.head == ".ends":
            if not opened:
                raise SpiceFileError(f"{found.where}: .ends with no open .subckt")
            name = opened.positional[0]
            if found.positional and found.positional[0].lower() != name.lower():
                raise SpiceFileError(f"{found.where}: .ends {found.positional[0]} closes .subckt {name}")
            subcircuits[name.lower()] = Subcircuit(name, opened.positional[1:], tuple(body), opened, found)
            opened = None
        elif found.head == ".end":
            ended = found
        elif opened:
            body.append(found)
        else:
            top.append(found)
    if opened:
        raise SpiceFileError(f"{opened.where}: .subckt {opened.positional[0]} has no .ends")
    return Netlist(path, tuple(lines), cards, subcircuits, tuple(top))


def read(path):
    """The netlist in a file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceFileError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceFileError(f"{path}: can't be read: {error}") from None
    return parse(text, path)
