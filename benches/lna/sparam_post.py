# LNA S-parameter figures

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

try:
    import skrf
except ImportError:
    sys.exit(f"sparam_post: scikit-rf is not installed for {sys.executable}; run make build and use .venv/bin/python")

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
REFERENCE_OHM = 50.0
MATCH_BANDS = {"s11_worst_db": (0.3e9, 2.4e9), "s11_worst_4g_db": (0.3e9, 4e9)}
STABILITY_BAND = (10e6, 10e9)
NUMBERS_PER_LINE = 9
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)

# Widen each band edge by one part in 1e9, which absorbs the rounding of a MHz or GHz column into hertz
# and is far finer than the seven digits that ngspice prints.
EDGE_SLACK = 1e-9


class InputError(Exception):
    pass


def option_line(words, number):
    """Frequency multiplier and data format of an option line, which must give S parameters at 50 ohm."""
    expected = "'# <Hz|kHz|MHz|GHz> S <RI|MA|DB> R 50'"
    tokens = [word.lower() for word in words]
    tokens[0] = tokens[0][1:]
    if not tokens[0]:
        tokens.pop(0)
    if len(tokens) != 5 or tokens[0] not in UNITS or tokens[1] != "s" or tokens[2] not in FORMATS or tokens[3] != "r":
        raise InputError(f"line {number}, the option line '{' '.join(words)}', is not {expected}")
    if not NUMBER.fullmatch(tokens[4]) or float(tokens[4]) != REFERENCE_OHM:
        raise InputError(f"line {number} refers the file to {tokens[4]} ohm, not to {REFERENCE_OHM:g} ohm")
    return UNITS[tokens[0]], tokens[2]


def read_columns(path):
    """Frequencies in Hz, the data format and the eight numbers of each line of a two-port Touchstone v1 file."""
    if path.suffix.lower() != ".s2p":
        raise InputError("is not named .s2p, so it does not hold a two-port")
    if not path.is_file():
        raise InputError("no such file")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise InputError("holds bytes that are not ASCII") from None
    if not text.endswith("\n"):
        raise InputError("ends in the middle of a line, so it was cut short")

    # Check every line
    option, rows = None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.partition("!")[0].split()
        if not words:
            continue
        if words[0].startswith("#"):
            if option is not None:
                raise InputError(f"line {number} is a second option line")
            option = option_line(words, number)
            continue
        if option is None:
            raise InputError(f"line {number} holds data ahead of any option line, so the unit and format are unknown")
        for word in words:
            if NOT_FINITE.fullmatch(word):
                raise InputError(f"line {number} holds {word}")
            if not NUMBER.fullmatch(word):
                raise InputError(f"line {number} holds {word!r}, which is not a number")
        if len(words) != NUMBERS_PER_LINE:
            raise InputError(f"line {number} holds {len(words)} numbers where a two-port line holds {NUMBERS_PER_LINE}")
        rows.append([float(word) for word in words])
    if option is None:
        raise InputError("has no option line, so its frequency unit and format are unknown")
    if not rows:
        raise InputError("holds no data")

    # Take frequencies in hertz, strictly rising
    multiplier, form = option
    rows = numpy.array(rows)
    frequencies = rows[:, 0] * multiplier
    if not numpy.isfinite(rows).all():
        raise InputError("holds a number beyond the range of a double")
    if frequencies[0] < 0 or not (numpy.diff(frequencies) > 0).all():
        raise InputError("has frequencies that are negative or do not rise from line to line")
    return frequencies, form, rows[:, 1:]


def to_complex(pairs, form):
    """Complex values of the pairs of each row in RI, MA or DB format, angles in degrees."""
    if form == "ri":
        return pairs[:, 0::2] + 1j * pairs[:, 1::2]
    magnitude = pairs[:, 0::2] if form == "ma" else 10 ** (pairs[:, 0::2] / 20)
    return magnitude * numpy.exp(1j * numpy.radians(pairs[:, 1::2]))


def load(path):
    """Frequencies in Hz and S matrices of a file as scikit-rf reads it, checked against the file's own columns."""
    frequencies, form, pairs = read_columns(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise InputError(f"scikit-rf cannot read it ({error})") from None

    # Compare with the columns, in the two-port order S11 S21 S12 S22
    expected = to_complex(pairs, form)[:, [0, 2, 1, 3]].reshape(-1, 2, 2)
    if network.nports != 2 or network.s.shape != expected.shape:
        raise InputError(f"scikit-rf reads {network.nports} ports and {len(network.f)} points")
    if not numpy.allclose(network.f, frequencies, rtol=1e-12, atol=0):
        raise InputError("scikit-rf reads other frequencies than the file holds")
    if not numpy.allclose(network.s, expected, rtol=1e-9, atol=1e-15):
        raise InputError("scikit-rf reads other S parameters than the file holds")
    if not numpy.allclose(network.z0, REFERENCE_OHM, rtol=0, atol=0):
        raise InputError(f"scikit-rf reads reference impedances other than {REFERENCE_OHM:g} ohm")
    return network.f, network.s


def hertz(value):
    return f"{value / 1e9:g} GHz" if value >= 1e9 else f"{value / 1e6:g} MHz"


def inside(frequencies, band, what):
    """Points of the file within band, edges included; a file that does not span the band fails."""
    low, high = band
    name = f"the {what} band from {hertz(low)} to {hertz(high)}"
    if frequencies[0] > low * (1 + EDGE_SLACK) or frequencies[-1] < high * (1 - EDGE_SLACK):
        raise InputError(f"runs from {hertz(frequencies[0])} to {hertz(frequencies[-1])}, short of {name}")
    points = (frequencies >= low * (1 - EDGE_SLACK)) & (frequencies <= high * (1 + EDGE_SLACK))
    if not points.any():
        raise InputError(f"has no point in {name}")
    return points


def figures(frequencies, s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    found = {}

    # Pick the worst match in each band
    for name, band in MATCH_BANDS.items():
        worst = numpy.abs(s11[inside(frequencies, band, "match")]).max()
        if not worst > 0:
            raise InputError(f"has S11 of 0 throughout the band of {name}, which has no level in dB")
        found[name] = 20 * math.log10(worst)

    # Recompute delta and K at every point
    inside(frequencies, STABILITY_BAND, "stability")
    delta = numpy.abs(s11 * s22 - s12 * s21)
    loop = numpy.abs(s12 * s21)
    if not (loop > 0).all():
        where = frequencies[numpy.argmin(loop)]
        raise InputError(f"has S12*S21 of 0 at {hertz(where)}, where K is unbounded")
    k = (1 - numpy.abs(s11) ** 2 - numpy.abs(s22) ** 2 + delta**2) / (2 * loop)
    found["k_min"] = k.min()
    found["delta_max"] = delta.max()
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="S-parameter figures of the LNA from a Touchstone file")
    parser.add_argument("path", nargs="?", help="two-port Touchstone v1 file, by default $SIGNOFF_DIR/lna.s2p")
    options = parser.parse_args(arguments)
    if options.path is None and not os.environ.get("SIGNOFF_DIR"):
        print("sparam_post: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(options.path or Path(os.environ["SIGNOFF_DIR"]) / "lna.s2p")

    try:
        frequencies, s = load(path)
        found = figures(frequencies, s)
    except InputError as error:
        print(f"sparam_post: {path}: {error}", file=sys.stderr)
        return 1

    # Print the figures once all of them hold
    print(f"sparam_post: read {len(frequencies)} points from {hertz(frequencies[0])} to {hertz(frequencies[-1])} in {path}")
    for name in ("k_min", "delta_max", "s11_worst_db", "s11_worst_4g_db"):
        print(f"{name} = {found[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
