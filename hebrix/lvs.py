# KLayout LVS

import concurrent.futures
import dataclasses
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from . import kits, spicefile

DECK = Path("libs.tech/klayout/tech/lvs/run_lvs.py")
JOBS = 2
MATCH = "match"
SHOWN = 4

# Allow each cell 300 s, about fifty times the deck's run on the tile or on the LNA, the largest cells
TIMEOUT_SECONDS = 300

# Deck log lines
FINISHED = "LVS Total Run time"
PASSED = "INFO : Congratulations! Netlists match."
FAILED = "ERROR : Netlists don't match"
MESSAGE = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)")


@dataclasses.dataclass
class Result:
    cell: str
    reason: str
    seconds: float

    @property
    def passed(self):
        return self.reason == MATCH


def deck(kit):
    """The kit's run_lvs.py under $PDK_ROOT."""
    if kit.name != "sg13g2":
        raise ValueError(f"lvs: no KLayout LVS deck is set up for {kit.name}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("lvs: PDK_ROOT is not set")
    script = Path(root) / kit.process / DECK
    if not script.is_file():
        raise ValueError(f"lvs: no deck at {script}")
    return script


def cdl(kit, netlist, cell):
    """A netlist that spicefile has read, in the form the deck reads, card by card; anything hebrix does not write raises ValueError."""
    for card in netlist.top:
        raise ValueError(f"{card.where}: unexpected card {card.name!r} outside every .subckt")
    netlist.subcircuit(cell)

    # Write each subcircuit after those it calls, so that the deck meets no call ahead of its definition
    devices = {device.lower(): kind for kind, device in kit.devices.items()}
    lines = [f"* {cell}, converted by hebrix for the KLayout LVS deck"]
    for subcircuit in netlist.ordered(devices):
        lines.append(subcircuit.opening.text)
        for card in subcircuit.cards:
            if not card.head.startswith("x"):
                raise ValueError(f"{card.where}: unexpected card {card.name!r}")

            # Call kit devices as M, R and C elements; the deck's reader takes an X card for a subcircuit and finds none
            kind = None if netlist.calls(card, devices) else devices[card.model.lower()]
            text = card.text
            if kind:
                text = {"resistor": "R", "capacitor": "C"}.get(kind, "M") + text[1:]

                # Leave out a resistor with both ends on one net, since the deck drops it from the layout
                if kind == "resistor" and card.nodes[0] == card.nodes[1]:
                    continue
            lines.append(text)
        lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"


def describe(device):
    values = " ".join(f"{item.name}={device.parameter(item.name):g}" for item in device.device_class().parameter_definitions() if item.is_primary)
    return f"{device.expanded_name()} {device.device_class().name} {values}"


def circuit_problems(xref, pair):
    # Unmatched devices
    found = []
    for devices in xref.each_device_pair(pair):
        if devices.status() == db.NetlistCrossReference.Match:
            continue
        layout, schematic = devices.first(), devices.second()
        if layout and schematic:
            found.append(f"device {describe(layout)} vs. {describe(schematic)}")
        elif layout:
            found.append(f"layout device {describe(layout)} has no partner")
        else:
            found.append(f"schematic device {describe(schematic)} has no partner")

    # Unmatched nets
    nets = []
    for net in xref.each_net_pair(pair):
        if net.status() != db.NetlistCrossReference.Match:
            name = (net.first() or net.second()).expanded_name()
            if name not in nets:
                nets.append(name)
    if nets:
        found.append(f"nets {', '.join(nets)} unmatched")
    return found or [f"status {pair.status()}"]


def problems(lvsdb, cell):
    """What the lvsdb holds against a match: unpaired or unmatched circuits and the deck's error messages."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    found = [entry.message for entry in lvs.each_log_entry() if entry.severity == db.LogEntryData.Error]

    # Pair the circuits
    top = False
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        top = top or (layout is not None and layout.name == cell)
        if pair.status() == db.NetlistCrossReference.Match:
            continue
        if layout is None:
            found.append(f"schematic {schematic.name} has no layout cell")
        elif schematic is None:
            found.append(f"layout cell {layout.name} has no schematic")
        else:
            found += [f"{layout.name}: {problem}" for problem in circuit_problems(xref, pair)]
    if not top:
        found.insert(0, f"{lvsdb.name} holds no layout circuit {cell}")

    # Read the deck's messages
    for message in MESSAGE.findall(lvsdb.read_text(errors="replace")):
        found.append(re.sub(r"\\(.)", r"\1", message))
    return found


def summary(found):
    shown = "; ".join(found[:SHOWN])
    return shown + (f"; and {len(found) - SHOWN} more" if len(found) > SHOWN else "")


def verdict(folder, stem, cell):
    """Match only when the deck's log ends with its match line and every circuit pair of the lvsdb matches."""
    log, lvsdb = folder / f"{stem}.log", folder / f"{stem}.lvsdb"

    # Check the run finished
    if not log.is_file():
        return f"the deck wrote no {log.name}"
    text = log.read_text(errors="replace")
    if FINISHED not in text:
        return f"{log.name} stops before the end of the run"
    if not lvsdb.is_file():
        return f"the deck wrote no {lvsdb.name}"

    # Require both the match line and a clean lvsdb; the lvsdb pairs every circuit even when port labels are swapped
    try:
        found = problems(lvsdb, cell)
    except RuntimeError as error:
        return f"{lvsdb.name} is unreadable: {error}"
    if FAILED in text:
        return "mismatch: " + (summary(found) or f"see {log}")
    if PASSED not in text:
        return f"{log.name} gives no verdict"
    if found:
        return "the log says match but the lvsdb does not: " + summary(found)
    return MATCH


def last_error(path):
    lines = [line.split(" | ")[-1].strip(" -") for line in path.read_text(errors="replace").splitlines() if "ERROR" in line]
    return lines[-1] if lines else f"see {path}"


def run_cell(kit, cell, gds, spice, folder, timeout=TIMEOUT_SECONDS):
    """Compare one cell's GDS with its netlist in a fresh run folder; the reason is MATCH or why the cell fails."""
    started = time.monotonic()
    gds, spice, folder = Path(gds).resolve(), Path(spice).resolve(), Path(folder).resolve()

    def result(reason):
        return Result(cell, reason, time.monotonic() - started)

    # Empty the run folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Check inputs and tools
    if not gds.is_file():
        return result(f"no GDS at {gds}")
    if not spice.is_file():
        return result(f"no netlist at {spice}")
    try:
        script = deck(kit)
    except ValueError as error:
        return result(str(error))
    if not shutil.which("klayout"):
        return result("klayout is not on PATH; the deck runs klayout -b")

    # Write the converted netlist
    try:
        netlist = cdl(kit, spicefile.read(spice), cell)
    except ValueError as error:
        return result(f"netlist {error}")
    converted = folder / f"{cell}.cdl"
    converted.write_text(netlist)

    # Run the deck in deep mode; flat mode pulls the child cells' labels onto the tile's nets and fails its ports
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(script), f"--layout={gds}", f"--netlist={converted}", f"--run_dir={folder}",
               f"--topcell={cell}", "--run_mode=deep"]
    output = folder / "run_lvs.out"

    # Start it in its own process group, so that a time-out also ends the klayout it spawns
    with output.open("w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return result(f"no verdict within the {timeout} s time-out")
    if code != 0:
        return result(f"the deck exited with {code}: {last_error(output)}")
    return result(verdict(folder, gds.name.split(".")[0], cell))


def cells(path):
    if not path.is_file():
        raise ValueError(f"lvs: no cell list at {path}")
    names = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not names:
        raise ValueError(f"lvs: {path} lists no cell")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"lvs: {path} lists {twice[0]} twice")
    return names


def run_all(kit_name, out, blocks=()):
    """Compare every cell of the build's cells.txt, and each block given as FOLDER/CELL under out, two at a time; returns the exit code."""
    # Read the cell list and add the blocks
    kit = kits.load(kit_name)
    out = Path(out)
    found = [(name, out / kit_name) for name in cells(out / kit_name / "cells.txt")]
    for block in blocks:
        folder, _, name = block.rpartition("/")
        if not folder or not name:
            raise ValueError(f"lvs: the block {block!r} is not given as FOLDER/CELL")
        found.append((name, out / folder))
    names = [name for name, _ in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"lvs: the cell {twice[0]} is given twice")
    deck(kit)
    started = time.monotonic()

    # Run the cells
    results = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = {pool.submit(run_cell, kit, name, folder / "gds" / f"{name}.gds", folder / "spice" / f"{name}.spice",
                            out / "lvs-klayout" / name): name for name, folder in found}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            try:
                result = job.result()
            except Exception as error:
                result = Result(name, f"the runner raised {type(error).__name__}: {error}", 0.0)
            results[name] = result
            print(f"lvs-klayout {result.cell}: {result.reason} ({result.seconds:.0f} s)", flush=True)

    # Summarize
    failed = [name for name in names if not results[name].passed]
    if failed:
        print(f"lvs-klayout failed: {', '.join(failed)}")
    print(f"lvs-klayout: {len(names)} cells in {time.monotonic() - started:.0f} s, {JOBS} at a time")
    print(f"lvs-klayout: {len(names) - len(failed)} passed, {len(failed)} failed", flush=True)
    return 1 if failed else 0
