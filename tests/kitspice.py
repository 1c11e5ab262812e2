# Kit decks for the hand checks

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run(command, folder=ROOT):
    """Run a tool in the SG13G2 environment on one thread; returns its output and fails on any error."""
    print("running", " ".join(map(str, command)))
    assert shutil.which(command[0]), f"{command[0]} is not on the PATH"
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def library(process="tt"):
    return f".lib {NGSPICE / 'models' / 'cornerMOSlv.lib'} mos_{process}"


def deck(folder, case, lines):
    """Run a deck of tests/cases in folder with the kit's .spiceinit and lines put after its title; returns the output."""
    shutil.copy(NGSPICE / ".spiceinit", folder / ".spiceinit")
    text = (CASES / case).read_text().replace("\n", "\n" + "\n".join(lines) + "\n", 1)
    (folder / "run.sp").write_text(text)
    return run(["ngspice", "-b", "run.sp"], folder)


def variant(folder, case, old, new):
    """A copy of a case in folder with old replaced by new, which must occur in it."""
    text = (CASES / case).read_text()
    assert old in text, f"{old!r} is not in {case}"
    path = folder / "case.spice"
    path.write_text(text.replace(old, new))
    return path


def figures(text, names):
    """The named figures that a bench printed as name=value; a missing or garbled one fails."""
    found = {}
    for name in names:
        match = re.search(rf"\b{name}=([-+0-9.eE]+)(?![\w.])", text)
        assert match, f"the bench printed no {name}: {text[-1000:]}"
        found[name] = float(match[1])
    return found
