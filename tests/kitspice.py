# Kit decks for the hand checks

import os
import re
import shutil
import subprocess
from pathlib import Path

from hebrix import kits, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = kits.load("sg13g2")
NGSPICE = spice.kit_folder(KIT.process)


def run(command, folder=ROOT):
    """Run a tool other than ngspice in the SG13G2 environment on one thread; returns its output and fails on any error."""
    print("running", " ".join(map(str, command)))
    assert command[0] != "ngspice", "decks run through hebrix.spice.run"
    assert shutil.which(command[0]), f"{command[0]} is not on the PATH"
    environment = dict(os.environ, PDK=KIT.process, OMP_NUM_THREADS="1")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def library(process="tt"):
    return f".lib {NGSPICE / 'models' / 'cornerMOSlv.lib'} mos_{process}"


def deck(folder, case, lines, names):
    """The named figures of a deck of tests/cases run in folder with the kit's .spiceinit and lines put after its title."""
    shutil.copy(NGSPICE / ".spiceinit", folder / ".spiceinit")
    text = (CASES / case).read_text().replace("\n", "\n" + "\n".join(lines) + "\n", 1)
    (folder / "run.sp").write_text(text)
    print(f"running {case} in {folder}")
    return spice.run("run.sp", folder, names, environment={"PDK": KIT.process}).figures


def variant(folder, case, old, new):
    """A copy of a case in folder with old replaced by new, which must occur in it."""
    text = (CASES / case).read_text()
    assert old in text, f"{old!r} is not in {case}"
    path = folder / "case.spice"
    path.write_text(text.replace(old, new))
    return path


def figures(text, names):
    """The named figures of the one bench run that signoff sim reported in text, read from the logs of its run folder."""
    places = re.findall(r"runs in (.+?)\s*$", text, re.MULTILINE)
    assert len(places) == 1, f"signoff named {len(places)} run folders: {text[-1000:]}"
    spec = ROOT / places[0]
    runs = sorted({log.parent for name in spice.LOGS for log in spec.glob(f"*/*/{name}")})
    assert len(runs) == 1, f"{spec} holds {len(runs)} bench runs, not one"
    print(f"reading {', '.join(names)} from {runs[0]}")
    return spice.logged(runs[0], names)
