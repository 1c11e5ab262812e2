# Device-size peer check of SG13G2

import argparse
import dataclasses
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from . import kits, netlist, spicefile, tile
from .block import new_block, new_layout
from .draw import GRID_NM, box, cut_area, cut_boxes, least_width, snap_up, stack
from .params import tag
from .primitives import mos, ring
from .spice import number

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "peer"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = "signoff/sg13_tile.limits.toml"
LIBRARY = "SG13_dev"
TOLERANCE = 0.01

# Allow each tool 600 s, about a hundred times what the whole study takes on two cores
TIMEOUT_SECONDS = 600

# Build the PCells inside the klayout application, where the kit's libraries load
PCELL_SCRIPT = '''\
import json

import pya

job = json.loads(open(job_path).read())
if pya.Library.library_by_name(job["library"], "sg13g2") is None:
    raise RuntimeError(f"klayout did not load the PCell library {job['library']}; check KLAYOUT_PATH")
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.clear_cells()
for cell in job["cells"]:
    variant = layout.create_cell(cell["pcell"], job["library"], cell["parameters"])
    if variant is None:
        raise RuntimeError(f"the library {job['library']} has no PCell {cell['pcell']}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = cell["name"]
    options.add_cell(static.cell_index())
    print(f"pcell {cell['name']}: {cell['pcell']} {cell['parameters']}", flush=True)
layout.write(job["gds"], options)
'''

SIZES = ("w", "l", "ad", "as", "pd", "ps")


class PeerError(Exception):
    """A step of the study that could not run or gave something it can't read."""


@dataclasses.dataclass(frozen=True)
class Case:
    """One device size, with w for one finger in um. The Hebrix finger is drawn wider by wider."""

    kind: str
    w: float
    l: float
    fingers: int
    wider: float = 0.0

    @property
    def hebrix_w(self):
        return round(self.w + self.wider, 6)

    def name(self, drawer):
        width = self.hebrix_w if drawer == "hebrix" else self.w
        return f"peer_{drawer}_{self.kind}_w{tag(width)}_l{tag(self.l)}_f{self.fingers}"


CASES = [Case(kind, w, 0.13, fingers) for kind in ("nmos", "pmos") for w in (1.0, 5.0) for fingers in (1, 2, 10)]

# Draw the Hebrix finger 10 nm wider than the PCell's. At 0.5 um that is 2 %, twice the tolerance, where at 1 um it would sit on the limit.
MISMATCH = Case("nmos", 0.5, 0.13, 2, wider=0.01)


@dataclasses.dataclass
class Extracted:
    """The kit devices of one extracted cell with the parallel fingers merged, in um and um2."""

    cell: str
    model: str
    devices: int
    w: float
    l: float
    fingers: int
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


@dataclasses.dataclass
class Row:
    case: Case
    hebrix: Extracted
    pcell: Extracted
    misses: list

    @property
    def passed(self):
        return not self.misses


# Hebrix drawing

def hebrix_block(kit, case, layout):
    block = mos.mos(kit, {"kind": case.kind, "w": case.hebrix_w, "l": case.l, "fingers": case.fingers}, layout)
    block = tile.guarded(kit, block, layout)
    block.name = case.name("hebrix")
    block.cell.name = block.name
    return block


# PCell drawing

def pcell_parameters(case):
    """The PCell's parameters as strings. Its w is the total of all fingers."""
    finger_nm = round(case.w * 1000)
    if finger_nm < 300 and finger_nm % 10:
        raise PeerError(f"{case.name('pcell')}: IHP's PCell draws no contacts on a {case.w:g} um finger; use a multiple of 10 nm")
    return {"w": f"{case.w * case.fingers:.6g}u", "l": f"{case.l:.6g}u", "ng": str(case.fingers)}


def build_pcells(cases, folder):
    """Run the klayout application once for all PCells; returns the GDS that holds their static copies."""
    if not os.environ.get("PDK_ROOT"):
        raise PeerError("PDK_ROOT is not set")
    technology = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not technology.is_dir():
        raise PeerError(f"no KLayout technology of SG13G2 at {technology}")

    # Write the script and its job
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "pcells.gds"
    script, job_path = folder / "pcells.py", folder / "pcells.json"
    script.write_text(PCELL_SCRIPT)
    job = {"library": LIBRARY, "gds": str(gds),
           "cells": [{"name": f"{case.name('pcell')}_device", "pcell": case.kind, "parameters": pcell_parameters(case)} for case in cases]}
    job_path.write_text(json.dumps(job, indent=1))

    # Keep the PCells' compiled Python in the run folder, so that nothing is written under $PDK_ROOT
    environment = dict(os.environ, KLAYOUT_PATH=str(technology), PYTHONPYCACHEPREFIX=str(folder / "pycache"))
    output = run(["klayout", "-zz", "-rd", f"job_path={job_path}", "-r", str(script)], environment)
    print(output.rstrip(), flush=True)
    if not gds.is_file():
        raise PeerError(f"klayout wrote no {gds}")
    return gds


def boxes(layout, cell, kit, layer):
    index = layout.find_layer(*kit.layer(layer))
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda shape: shape.left)


def wire_pcell(kit, case, canvas, device):
    """Join the PCell's gates, sources and drains to the ports; returns the boxes that carry D, G and S."""
    layout = canvas.layout
    name = case.name("pcell")
    strips, gates = boxes(layout, device, kit, "metal1"), boxes(layout, device, kit, "poly")
    diff = db.Region(device.begin_shapes_rec(layout.find_layer(*kit.layer("diff")))).bbox()
    if len(strips) != case.fingers + 1 or len(gates) != case.fingers:
        raise PeerError(f"{name}: the PCell drew {len(strips)} source and drain strips and {len(gates)} gates for {case.fingers} fingers")

    # Land a Metal2 strip on each source and drain
    width = snap_up(least_width(kit, "metal1", "metal2"), 2 * GRID_NM)
    landings = []
    for strip in strips:
        centre = strip.center().x
        landings.append(stack(canvas, box(centre - width // 2, strip.bottom, centre + width - width // 2, strip.top), "metal1", "metal2"))

    # Join the gates with a contacted poly bar above the strips, kept at the wide-metal space from them
    poly_cut = kit.cut("poly", "metal1")
    bar_height = kit.rule("contact_size") + 2 * kit.rule(poly_cut.below_enclosure)
    bar_length = kit.rule("contact_size") + 2 * max(kit.rule(poly_cut.below_endcap), kit.rule(poly_cut.above_endcap))
    bottom = max(diff.top + kit.rule("poly_endcap"), max(strip.top for strip in strips) + kit.wide_space("metal1"))
    left, right = gates[0].left, gates[-1].right
    grow = snap_up(max(0, bar_length - (right - left)), 2 * GRID_NM) // 2
    bar = box(left - grow, bottom, right + grow, bottom + bar_height)
    poly = db.Region(bar)
    for gate in gates:
        poly.insert(box(gate.left, diff.top, gate.right, bottom))
    canvas.region("poly", poly.merged())
    area = cut_area(kit, poly_cut, bar)
    cuts = cut_boxes(kit, poly_cut, area)
    if not cuts:
        raise PeerError(f"{name}: no gate contact fits in {bar}")
    for shape in cuts:
        canvas.rect(poly_cut.layer, shape)

    # Widen the gate strap to the least Metal1 area
    least = -(-kit.area("metal1_area") // bar.height())
    grow = snap_up(max(0, least - bar.width()), 2 * GRID_NM) // 2
    strap = bar.enlarged(grow, 0)
    canvas.rect("metal1", strap)

    # Join sources to a Metal2 bus above and drains to one below
    height = kit.nm("bus_width", mos.FIELDS["bus_width"].default)
    drain_bus, source_bus = mos.draw_buses(canvas, landings, max(diff.top, strap.top), diff.bottom, height)
    return mos.Terminals(drain_bus, strap, source_bus)


def pcell_block(kit, case, layout, device):
    """The PCell with its wiring and tie ring, and for a pmos the substrate ring around them."""
    name = case.name("pcell")
    block = new_block(kit, name if case.kind == "nmos" else f"{name}_well", layout)
    canvas = block.canvas
    canvas.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    terminals = wire_pcell(kit, case, canvas, device)
    gap = mos.clearance(kit, case.kind)
    width = kit.nm("tie_width", mos.FIELDS["tie_width"].default)
    tie = ring.draw(canvas, "substrate" if case.kind == "nmos" else "well", canvas.bbox().enlarged(gap, gap), width)
    block.port("D", "metal2", terminals.drain)
    block.port("G", "metal1", terminals.gate)
    block.port("S", "metal2", terminals.source)
    block.port("B", "metal1", tie)
    block.devices.append(kit.mos_card("XM1", block.ports, kit.devices[case.kind], case.w * case.fingers, case.l, case.fingers))
    block.substrate = {"B"} if case.kind == "nmos" else set()
    block = tile.guarded(kit, block, layout)
    block.name = name
    block.cell.name = name
    return block


# Files

def write_block(block, folder, title):
    for part in ("gds", "spice"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(block.cell.cell_index())
    block.layout.write(str(folder / "gds" / f"{block.name}.gds"), options)
    text = f"* {block.name}, {title}\n" + "\n\n".join(netlist.subcircuits(block)) + "\n"
    (folder / "spice" / f"{block.name}.spice").write_text(text)


def write_config(folder, cells):
    """The signoff configuration of the run folder, with paths from the project's root."""
    relative = folder.resolve().relative_to(ROOT)
    listed = "".join(f'    "{cell}",\n' for cell in cells)
    text = (f'include = "{LIMITS}"\n\n[library]\ncells = [\n{listed}]\n'
            f'layout = "{relative}/gds/{{cell}}.gds"\nschematic = "{relative}/spice/{{cell}}.spice"\n')
    path = folder / f"peer_{folder.name}.toml"
    path.write_text(text)
    return path


def build(cases, folder):
    """Draw every case twice under folder; returns the configuration and the cell names, Hebrix's then the PCell's of each case."""
    kit = kits.load("sg13g2")
    folder = Path(folder).resolve()
    if FOLDER.resolve() not in folder.parents:
        raise PeerError(f"the run folder {folder} is not under {FOLDER}")

    # Empty the run folder, so that no cell of an earlier run is left in it
    shutil.rmtree(folder, ignore_errors=True)
    gds = build_pcells(cases, folder)
    hebrix_layout, pcell_layout = new_layout(), new_layout()
    pcell_layout.read(str(gds))
    cells = []
    for case in cases:
        device = pcell_layout.cell(f"{case.name('pcell')}_device")
        if device is None:
            raise PeerError(f"{gds} holds no {case.name('pcell')}_device")
        drawn = ((hebrix_block(kit, case, hebrix_layout), "written by hebrix from its parameter set"),
                 (pcell_block(kit, case, pcell_layout, device), f"IHP's {LIBRARY} {case.kind} PCell as wired by hebrix.peer"))
        for block, title in drawn:
            write_block(block, folder, title)
            cells.append(block.name)
            print(f"drew {block.name}", flush=True)
    return write_config(folder, cells), cells


# Extraction

def run(command, environment=None, timeout=TIMEOUT_SECONDS):
    print("running", " ".join(map(str, command)), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=timeout,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise PeerError(f"{command[0]} is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise PeerError(f"{command[0]} gave no result within {timeout} s") from error
    if done.returncode != 0:
        raise PeerError(f"{command[0]} exited with {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return done.stdout


def extract(config, cells):
    """Extract the cells with signoff; returns the paths of their netlists."""
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]

    # Remove earlier netlists, so that a stale one can't stand in for a run that wrote none
    for path in paths:
        path.unlink(missing_ok=True)
    output = run(["signoff", "extract", str(Path(config).resolve().relative_to(ROOT)), *cells])
    print(output.rstrip(), flush=True)
    for path in paths:
        extracted(path)
    return paths


def extracted(path):
    path = Path(path)
    if not path.is_file():
        raise PeerError(f"no extracted netlist at {path}")
    return path


# Netlist reading


def port_of(node, ports):
    """The port a node belongs to; signoff names a port's inner nodes PORT__label..."""
    name = node.split("__")[0]
    return name if name in ports else None


def read(path, models):
    """The devices of the one subcircuit in an extracted netlist; every card is read or the reading raises."""
    try:
        source = spicefile.read(extracted(path))
    except spicefile.SpiceFileError as error:
        raise PeerError(str(error)) from None
    subcircuits = list(source.subcircuits.values())
    if len(subcircuits) != 1:
        raise PeerError(f"{source.path}: {len(subcircuits)} .subckt where one is wanted")
    for card in source.top:
        raise PeerError(f"{card.where}: cannot read the card {card.text[:60]!r} outside .subckt {subcircuits[0].name}")
    cell, ports, devices = subcircuits[0].name, list(subcircuits[0].ports), []
    for card in subcircuits[0].cards:
        if card.head.startswith("x"):
            devices.append(device(source.path, card.words, ports, models))
        elif card.head[0] in "rc" and len(card.words) == 4:
            try:
                number(card.words[3])
            except ValueError as error:
                raise PeerError(f"{card.where}: {card.name}: {error}") from error
        else:
            raise PeerError(f"{card.where}: cannot read the card {card.text[:60]!r}")
    if not devices:
        raise PeerError(f"{source.path}: no kit device in {cell}")
    return merge(source.path, cell, devices)


def device(path, words, ports, models):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or positional[4] not in models:
        raise PeerError(f"{path}: {words[0]} is no four-terminal {' or '.join(models)}")
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = number(value)
            except ValueError as error:
                raise PeerError(f"{path}: {words[0]}: {error}") from error
    missing = [key for key in SIZES if key not in values]
    if missing:
        raise PeerError(f"{path}: {words[0]} gives no {', '.join(missing)}")
    ends = (port_of(positional[0], ports), port_of(positional[2], ports))
    if set(ends) != {"D", "S"}:
        raise PeerError(f"{path}: {words[0]} does not sit between the ports D and S")
    multiplier = values.get("m", 1.0)
    fingers = values.get("ng", values.get("nf", 1.0)) * multiplier
    drain, source = (("ad", "pd"), ("as", "ps")) if ends[0] == "D" else (("as", "ps"), ("ad", "pd"))
    return {"model": positional[4], "w": values["w"] * multiplier * 1e6, "l": values["l"] * 1e6, "fingers": fingers,
            "drain_area": values[drain[0]] * multiplier * 1e12, "drain_perimeter": values[drain[1]] * multiplier * 1e6,
            "source_area": values[source[0]] * multiplier * 1e12, "source_perimeter": values[source[1]] * multiplier * 1e6}


def merge(path, cell, devices):
    """One device of the parallel fingers; all must be of one model and length."""
    for key in ("model", "l"):
        found = {item[key] if key == "model" else round(item[key], 6) for item in devices}
        if len(found) > 1:
            raise PeerError(f"{path}: the devices of {cell} differ in {key}: {', '.join(map(str, sorted(found)))}")
    total = {key: sum(item[key] for item in devices)
             for key in ("w", "fingers", "drain_area", "source_area", "drain_perimeter", "source_perimeter")}
    fingers = round(total.pop("fingers"))
    return Extracted(cell, devices[0]["model"], len(devices), l=devices[0]["l"], fingers=fingers, **total)


# Comparison

def differs(one, other, tolerance=TOLERANCE):
    return abs(one - other) > tolerance * max(abs(one), abs(other))


def compare(hebrix, pcell):
    """The differences in model, total w, l and finger count, as sentences; empty when the two agree."""
    misses = []
    if hebrix.model != pcell.model:
        misses.append(f"model {hebrix.model} against {pcell.model}")
    for key, unit in (("w", " um"), ("l", " um"), ("fingers", "")):
        one, other = getattr(hebrix, key), getattr(pcell, key)
        if differs(one, other):
            misses.append(f"{key} {one:g}{unit} against {other:g}{unit}")
    return misses


def study(cases=CASES, folder=FOLDER / "study"):
    """Draw, extract and compare every case; returns a row for each."""
    kit = kits.load("sg13g2")
    config, cells = build(cases, Path(folder))
    paths = extract(config, cells)
    rows = []
    for index, case in enumerate(cases):

        # Read both netlists of the case
        models = (kit.devices[case.kind],)
        hebrix, pcell = read(paths[2 * index], models), read(paths[2 * index + 1], models)
        for found, name in ((hebrix, cells[2 * index]), (pcell, cells[2 * index + 1])):
            if found.cell != name:
                raise PeerError(f"the netlist of {name} holds the subcircuit {found.cell}")

        # Compare them with each other and the PCell with its parameters
        expected = {"w": case.w * case.fingers, "l": case.l, "fingers": case.fingers}
        misses = compare(hebrix, pcell)
        for key, value in expected.items():
            if differs(getattr(pcell, key), value):
                misses.append(f"the PCell's {key} is {getattr(pcell, key):g} where {value:g} was drawn")
        rows.append(Row(case, hebrix, pcell, misses))
        print(f"{case.name('hebrix')} against {case.name('pcell')}: {'; '.join(misses) or 'equal'}", flush=True)
    return rows


# Report

COLUMNS = ("w", "l", "fingers", "drain_area", "source_area", "drain_perimeter", "source_perimeter")
HEADINGS = ("w um", "l um", "fingers", "ad um2", "as um2", "pd um", "ps um")


def table(rows):
    lines = [f"{'case':<26} {'drawn by':<8} " + " ".join(f"{heading:>8}" for heading in HEADINGS) + "  result"]
    for row in rows:
        label = f"{row.case.kind}_w{tag(row.case.w)}_l{tag(row.case.l)}_f{row.case.fingers}"
        for drawer, found in (("hebrix", row.hebrix), ("pcell", row.pcell)):
            figures = " ".join(f"{getattr(found, key):>8.4g}" for key in COLUMNS)
            result = ("match" if row.passed else "MISS: " + "; ".join(row.misses)) if drawer == "pcell" else ""
            lines.append(f"{label:<26} {drawer:<8} {figures}  {result}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hebrix.peer", description="compare Hebrix's MOS with IHP's PCell after extraction")
    parser.add_argument("--folder", default=str(FOLDER / "study"), help="the run folder, under build/peer/")
    arguments = parser.parse_args(argv)
    try:
        rows = study(CASES, Path(arguments.folder).resolve())
    except (PeerError, ValueError) as error:
        print(f"peer: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    missed = [row.case.name("hebrix") for row in rows if not row.passed]
    print(f"peer: {len(rows) - len(missed)} of {len(rows)} cases match" + (f"; missed {', '.join(missed)}" if missed else ""))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
