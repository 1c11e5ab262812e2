# SPICE numbers and ngspice runs

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)(?:ohms?|m)?")
PRINTED = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.IGNORECASE)
TIMEOUT = 600
LOGS = ("run.log", "post.log", "command.log")

# ngspice starts its error lines with Error:, ERROR: or PPerror: and exits 0 after an
# error inside .control. A printed vector whose name holds the word, such as
# error_count = 3 or error[0] = 1, is a figure and not an error.
ERROR = re.compile(r"^\s*[a-z]*error\b(?![(\[]|\s*=)|simulation\(s\) aborted", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Run:
    output: str
    figures: dict


def number(text):
    """A SPICE value with its scale suffix; anything else raises ValueError."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def kit_folder(process):
    """The ngspice folder of a kit under $PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set; set it to the folder that holds {process}")
    folder = Path(root) / process / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SpiceError(f"PDK_ROOT is {root}, which holds no {process}/libs.tech/ngspice")
    return folder


def figures(text, names, where=""):
    """The named figures that ngspice printed as name = value, each once and as a plain number."""
    found = {}
    for name in names:
        printed = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
        if len(printed) != 1:
            raise SpiceError(f"ngspice printed {name} {len(printed)} times{where}, not once")
        value = printed[0].strip()
        if not PRINTED.fullmatch(value):
            raise SpiceError(f"ngspice printed {name} = {value!r}{where}, which is no number")
        found[name] = float(value)
    return found


def errors(text):
    """The error lines of an ngspice output."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def run(deck, folder, names=(), timeout=TIMEOUT, log=None, environment=None):
    """Run ngspice in batch on a deck in folder on one thread; returns its output and the named figures."""
    folder = Path(folder)
    settings = dict(os.environ, **(environment or {}), OMP_NUM_THREADS="1")
    if shutil.which("ngspice", path=settings.get("PATH")) is None:
        raise SpiceError("ngspice is not on the PATH")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, env=settings,
                              timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SpiceError(f"ngspice could not start in {folder}: {error}") from error
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck} in {folder}") from None

    # Keep the whole output beside the deck, then judge it
    output = done.stdout + done.stderr
    if log:
        (folder / log).write_text(output)
    found = errors(output)
    if done.returncode != 0 or found:
        detail = "; ".join(found[:5]) or output.strip()[-500:] or "no output"
        raise SpiceError(f"ngspice failed on {deck} in {folder} with exit {done.returncode}: {detail}")
    return Run(done.stdout, figures(done.stdout, names, f" on {deck} in {folder}"))


def logged(folder, names):
    """The named figures that a signoff run folder's logs hold, each printed once in all of them."""
    folder = Path(folder)
    paths = [folder / log for log in LOGS if (folder / log).is_file()]
    if not paths:
        raise SpiceError(f"{folder} holds none of {', '.join(LOGS)}")
    return figures("\n".join(path.read_text() for path in paths), names, f" in {folder}")
