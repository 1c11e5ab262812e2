# Two-tone model signals

import math

import numpy

TONES = (1.000e9, 1.010e9)


def emf(dbm):
    """The source EMF amplitude per tone that gives an available power into 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def write(folder, a1=8.0, a3=-40.0, buffer_a3=-0.5, lower=0.0, upper=0.0, spur=0.0, levels=(-40.0, -35.0),
          step=10e-12, start=100e-9, stop=300e-9, columns=("v(source)", "v(out)", "v(port2)"), early=1.0):
    """Write the two runs as wrdata files: a memoryless cubic LNA driven at half the EMF, and a buffer of gain 0.5 with its own cubic.

    lower and upper add a product at 2f1 - f2 or 2f2 - f1 that grows with the cube of the level, and spur adds one at both that does not grow.
    early scales the LNA's cubic before 200 ns, as a response that has not settled.
    """
    time = numpy.arange(start, stop + step / 2, step)
    cubic = numpy.where(time < 200e-9 - step / 2, early * a3, a3)
    for name, dbm in zip(("two_tone_low.txt", "two_tone_high.txt"), levels):
        source = emf(dbm) * (numpy.cos(2 * math.pi * TONES[0] * time) + numpy.cos(2 * math.pi * TONES[1] * time))
        tone = source / 2
        level = (emf(dbm) / 2) ** 3
        out = a1 * tone + cubic * tone ** 3 + (lower * level + spur) * numpy.cos(2 * math.pi * (2 * TONES[0] - TONES[1]) * time) \
            + (upper * level + spur) * numpy.cos(2 * math.pi * (2 * TONES[1] - TONES[0]) * time)
        port = 0.5 * out + buffer_a3 * out ** 3
        vectors = {"v(source)": source, "v(out)": out, "v(port2)": port}
        table = numpy.column_stack([time] + [vectors[column] for column in columns])
        header = " ".join(["time", *columns])
        numpy.savetxt(folder / name, table, header=header, comments=" ", fmt="%.10e")


def iip3_dbm(a1, a3):
    """The hand IIP3 of the cubic, referred to the available power of the source."""
    at_input = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10((2 * at_input) ** 2 / (8 * 50) / 1e-3)
