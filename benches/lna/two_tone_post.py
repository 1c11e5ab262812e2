# LNA two-tone figures

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

TONES_HZ = (1.000e9, 1.010e9)
WINDOW_S = 100e-9
SETTLE_S = 200e-9
EARLY_S = 100e-9
SETTLING_DB = 0.1
SOURCE_OHM = 50.0
SLOPE = (2.7, 3.3)
NODES = {"iip3_dbm": "v(out)", "iip3_chain_dbm": "v(port2)"}
SOURCE = "v(source)"
LEVELS = ("two_tone_low.txt", "two_tone_high.txt")

# Allow the time grid one part in 1e6 of a step, which ngspice's printed digits keep well inside
GRID_SLACK = 1e-6


class InputError(Exception):
    pass


def read(path):
    """The columns of a wrdata file with one time scale and a header of vector names."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise InputError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise InputError(f"{path}: the first line names no time column; write it with wr_singlescale and wr_vecnames")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise InputError(f"{path}, line {number}: {len(words)} values where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise InputError(f"{path}, line {number}: {line.strip()!r} holds a value that is not a number") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise InputError(f"{path}: holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def window(columns, path, start):
    """The samples of the coherent window from start, which must hold a whole number of periods of every tone and product."""
    time = columns["time"]
    inside = (time >= start * (1 - GRID_SLACK)) & (time < (start + WINDOW_S) * (1 - GRID_SLACK))
    count = int(inside.sum())
    if count < 64:
        raise InputError(f"{path}: only {count} samples from {start * 1e9:g} to {(start + WINDOW_S) * 1e9:g} ns")
    steps = numpy.diff(time[inside])
    step = WINDOW_S / count
    if abs(time[inside][0] - start) > GRID_SLACK * step or numpy.max(numpy.abs(steps - step)) > GRID_SLACK * step:
        raise InputError(f"{path}: the samples do not lie on a fixed grid of {step * 1e12:.4g} ps from {start * 1e9:g} ns, "
                         "so the window is not coherent")
    return inside


def spectrum(columns, inside, name, path):
    """The amplitude and phase of a vector at each bin of the window, by an FFT without a window."""
    if name not in columns:
        raise InputError(f"{path}: no vector {name}")
    values = columns[name][inside]
    return numpy.fft.rfft(values) * 2 / len(values)


def bins():
    """The FFT bins of the two tones and of the lower and upper third-order products."""
    first, second = (round(tone * WINDOW_S) for tone in TONES_HZ)
    for tone, index in zip(TONES_HZ, (first, second)):
        if abs(tone * WINDOW_S - index) > 1e-9:
            raise InputError(f"the {WINDOW_S * 1e9:g} ns window holds no whole number of periods of {tone / 1e9:g} GHz")
    return first, second, 2 * first - second, 2 * second - first


def level(path, start=SETTLE_S):
    """Available power per tone in dBm, and the fundamental and worse third-order product at each node, in volts."""
    columns = read(path)
    inside = window(columns, path, start)
    first, second, lower, upper = bins()
    source = spectrum(columns, inside, SOURCE, path)
    tones = [abs(source[first]), abs(source[second])]
    if min(tones) <= 0 or abs(20 * math.log10(tones[0] / tones[1])) > 0.1:
        raise InputError(f"{path}: the two source tones differ, {tones[0]:.4g} and {tones[1]:.4g} V")
    power = 10 * math.log10(tones[0] ** 2 / (8 * SOURCE_OHM) / 1e-3)
    nodes = {}
    for name in (*NODES.values(),):
        values = spectrum(columns, inside, name, path)
        fundamental = min(abs(values[first]), abs(values[second]))
        product = max(abs(values[lower]), abs(values[upper]))
        if not fundamental > 0 or not product > 0:
            raise InputError(f"{path}: {name} carries no tone or no third-order product")
        nodes[name] = {"fundamental": fundamental, "product": product, "phasors": values[[first, lower, upper]]}
    return power, nodes


def intercept(path, start):
    """IIP3 at the LNA output from the window that starts at start."""
    power, nodes = level(path, start)
    node = nodes[NODES["iip3_dbm"]]
    return power + 10 * math.log10(node["fundamental"] / node["product"])


def figures(folder):
    """IIP3 at the LNA output and at the port from the low level, after the slope between the levels is checked."""
    (low_power, low), (high_power, high) = (level(Path(folder) / name) for name in LEVELS)
    if not 4.5 < high_power - low_power < 5.5:
        raise InputError(f"the levels are {low_power:.2f} and {high_power:.2f} dBm, not 5 dB apart")
    found = {}
    for figure, node in NODES.items():
        slope = 20 * math.log10(high[node]["product"] / low[node]["product"]) / (high_power - low_power)
        if not SLOPE[0] <= slope <= SLOPE[1]:
            raise InputError(f"the third-order product at {node} grows {slope:.2f} dB/dB between {low_power:.1f} and {high_power:.1f} dBm, "
                             f"outside {SLOPE[0]} to {SLOPE[1]}, so IIP3 can't be extrapolated from there")
        found[f"{figure.replace('_dbm', '')}_slope"] = slope
        found[figure] = low_power + 10 * math.log10(low[node]["fundamental"] / low[node]["product"])

    # Take the buffer's own product at the port, less the LNA's product that it carries, and remove the buffer by the cascade formula
    out, port = low["v(out)"], low["v(port2)"]
    carried = port["phasors"][0] / out["phasors"][0]
    own = max(abs(port["phasors"][1] - carried * out["phasors"][1]), abs(port["phasors"][2] - carried * out["phasors"][2]))
    source_volts = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (low_power / 10))
    buffer_volts = out["fundamental"] * math.sqrt(port["fundamental"] / own)
    chain_volts = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (found["iip3_chain_dbm"] / 10))
    gain = out["fundamental"] / source_volts
    remainder = 1 / chain_volts ** 2 - gain ** 2 / buffer_volts ** 2
    if not remainder > 0:
        raise InputError("the buffer's own product exceeds the chain's, so the cascade formula leaves the LNA nothing")
    found["iip3_deembedded_dbm"] = 10 * math.log10(1 / remainder / (8 * SOURCE_OHM) / 1e-3)
    found["buffer_iip3_dbv"] = 20 * math.log10(buffer_volts)

    # Read the low level again from the earlier window, which differs while the bias networks still move
    found["iip3_settling_db"] = abs(found["iip3_dbm"] - intercept(Path(folder) / LEVELS[0], EARLY_S))
    return low_power, found


def main(arguments):
    parser = argparse.ArgumentParser(description="IIP3 of the LNA and of the chain from the two-tone runs")
    parser.add_argument("folder", nargs="?", help="folder of the two runs, by default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("two_tone_post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        power, found = figures(folder)
    except InputError as error:
        print(f"two_tone_post: {error}", file=sys.stderr)
        return 1
    print(f"two_tone_post: low level {power:.2f} dBm per tone")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if found["iip3_settling_db"] > SETTLING_DB:
        print(f"two_tone_post: IIP3 moves {found['iip3_settling_db']:.3f} dB between the windows from {EARLY_S * 1e9:g} "
              f"and {SETTLE_S * 1e9:g} ns, more than {SETTLING_DB} dB, so the response has not settled", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
