# Parasitic share of a figure

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hebrix import kits, spice, spicefile  # noqa: E402

KIT = kits.load("sg13g2")

# Scale a net's wiring resistors by this factor, which leaves the netlist's nodes in place
SHORT = 1e-3


class StudyError(Exception):
    pass


def owner(node):
    """The net of an extracted node, whose pieces Magic names NET__piece."""
    return node.split("__")[0]


def wiring(netlist, cell):
    """The wiring resistors and capacitors inside a subcircuit, as (line index, kind, node, node, value)."""
    try:
        cards = netlist.subcircuit(cell).cards
    except spicefile.SpiceFileError as error:
        raise StudyError(str(error)) from None
    found = []
    for card in cards:
        if card.name[0] not in "RC":
            continue
        if len(card.words) != 4 or card.last != card.line:
            raise StudyError(f"{card.where}: {card.text!r} is no two-node element with one value on one line")
        try:
            value = float(card.words[3])
        except ValueError:
            raise StudyError(f"{card.where}: {card.words[3]!r} is no plain number") from None
        found.append((card.line - 1, card.name[0], card.words[1], card.words[2], value))
    return found


def variant(lines, elements, kind, net):
    """The netlist with the resistors of a net scaled by SHORT, or its capacitors left out; net "" takes every net."""
    changed = list(lines)
    touched = 0
    for index, element, first, second, value in elements:
        if element != kind:
            continue
        if net and not (kind == "R" and owner(first) == net and owner(second) == net) \
                and not (kind == "C" and net in (owner(first), owner(second))):
            continue
        touched += 1
        name = lines[index].split()[0]
        changed[index] = f"{name} {first} {second} {value * SHORT:.6g}" if kind == "R" else "*" + lines[index]
    if not touched:
        raise StudyError(f"no wiring {'resistor' if kind == 'R' else 'capacitor'} of net {net or 'any'} in the netlist")
    return changed


def simulate(folder, figure):
    """Run ngspice on run.sp in folder and read the figure it prints."""
    return spice.run("run.sp", folder, [figure], log="run.log", environment={"PDK": KIT.process}).figures[figure]


def study(run, figure, nets, out, cell="lna", jobs=1):
    """The figure of a signoff run folder with its wiring as extracted and with each net's wiring taken away in turn."""
    run, out = Path(run), Path(out)
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise StudyError(f"{run / name}: no such file")
    spiceinit = spice.kit_folder(KIT.process) / ".spiceinit"
    try:
        netlist = spicefile.read(run / "cells.spice")
    except spicefile.SpiceFileError as error:
        raise StudyError(str(error)) from None
    lines = list(netlist.lines)
    elements = wiring(netlist, cell)
    cases = [("as extracted", None), ("all wiring", ("RC", ""))]
    cases += [(f"{'resistance' if kind == 'R' else 'capacitance'} of {net or 'every net'}", (kind, net)) for kind in "RC" for net in ["", *nets]]
    folders = []
    for number, (label, change) in enumerate(cases):
        folder = out / f"case{number}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        text = lines
        for kind in change[0] if change else "":
            text = variant(text, elements, kind, change[1])
        (folder / "cells.spice").write_text("\n".join(text) + "\n")
        shutil.copy(run / "run.sp", folder / "run.sp")
        shutil.copy(spiceinit, folder / ".spiceinit")
        folders.append(folder)
    with ThreadPoolExecutor(jobs) as pool:
        values = list(pool.map(lambda folder: simulate(folder, figure), folders))
    return [(label, value, value - values[0]) for (label, _), value in zip(cases, values)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python lna/parasitics.py")
    parser.add_argument("run", help="a run folder of signoff, with run.sp and cells.spice")
    parser.add_argument("figure", help="the name that the deck prints")
    parser.add_argument("nets", nargs="*", help="nets whose wiring to take away one at a time")
    parser.add_argument("--out", default="build/parasitics")
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        rows = study(arguments.run, arguments.figure, arguments.nets, arguments.out, arguments.cell, arguments.jobs)
    except (OSError, StudyError, spice.SpiceError) as error:
        print(f"lna/parasitics.py: {error}", file=sys.stderr)
        return 1
    print(f"{'case':40s} {arguments.figure:>12s} {'shift':>8s}")
    for label, value, shift in rows:
        print(f"{label:40s} {value:12.4g} {shift:+8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
