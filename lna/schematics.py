# LNA schematics

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 6

# Connections of each role cell, pin to net. The MIM's bottom plate, whose capacitance to the substrate is the larger,
# goes on the gate side of C2 and of the buffer's coupling capacitor, away from the low-impedance input and output.
LNA = {
    "title": "Noise-cancelling LNA core with its bias",
    "ports": [("IN", "ipin"), ("OUT", "opin"), ("VDD", "iopin"), ("VSS", "iopin")],
    "cells": [
        ("XM1", "m1", {"D": "d", "G": "vb1", "S": "IN", "B": "VSS"}),
        ("XM2", "m2", {"D": "sum", "G": "g2", "S": "VSS", "B": "VSS"}),
        ("XM3", "m3", {"D": "sum", "G": "g3", "S": "VSS", "B": "VSS"}),
        ("XM4", "m4", {"D": "OUT", "G": "vb4", "S": "sum", "B": "VSS"}),
        ("XRB", "rb", {"A1": "IN", "B1": "VSS", "B": "VSS"}),
        ("XR1", "r1", {"A1": "VDD", "B1": "d", "B": "VSS"}),
        ("XR2", "r2", {"A1": "VDD", "B1": "OUT", "B": "VSS"}),
        ("XC2", "c2", {"TOP1": "IN", "BOT1": "g2", "B": "VSS"}),
        ("XC3", "c3", {"TOP1": "g3", "BOT1": "d", "B": "VSS"}),
        ("XMP", "mp", {"D": "sum", "G": "gp", "S": "VDD", "B": "VDD"}),
        ("XCP", "cp", {"TOP1": "IN", "BOT1": "gp", "B": "VSS"}),
        ("XRGP", "rgp", {"A1": "vbp", "B1": "gp", "B": "VSS"}),
        ("XRG2", "rg2", {"A1": "vb2", "B1": "g2", "B": "VSS"}),
        ("XRG3", "rg3", {"A1": "vb3", "B1": "g3", "B": "VSS"}),
        ("XM1R", "m1_replica", {"D": "vb1", "G": "vb1", "S": "inr", "B": "VSS"}),
        ("XRBR", "rb_replica", {"A1": "inr", "B1": "VSS", "B": "VSS"}),
        ("XM2R", "m2_replica", {"D": "x2", "G": "vb2", "S": "VSS", "B": "VSS"}),
        ("XM4R2", "m4_replica2", {"D": "vb2", "G": "vb4", "S": "x2", "B": "VSS"}),
        ("XM3R", "m3_replica", {"D": "x3", "G": "vb3", "S": "VSS", "B": "VSS"}),
        ("XM4R3", "m4_replica3", {"D": "vb3", "G": "vb4", "S": "x3", "B": "VSS"}),
        ("XM4B", "m4_bias", {"D": "vb4", "G": "vb4", "S": "xsum", "B": "VSS"}),
        ("XRSUM", "rsum", {"A1": "xsum", "B1": "VSS", "B": "VSS"}),
        ("XMPR", "mp_replica", {"D": "xp", "G": "vbp", "S": "VDD", "B": "VDD"}),
        ("XMPC", "mp_cascode", {"D": "yp", "G": "vb4", "S": "xp", "B": "VSS"}),
        ("XNBP", "n_vbp", {"D": "xp", "G": "br", "S": "VSS", "B": "VSS"}),
        ("XMPF", "vbp_follower", {"D": "VDD", "G": "yp", "S": "vbp", "B": "VSS"}),
        ("XMPS", "vbp_sink", {"D": "vbp", "G": "br", "S": "VSS", "B": "VSS"}),
        ("XN1", "ref_n1", {"D": "a", "G": "br", "S": "VSS", "B": "VSS"}),
        ("XN2", "ref_n2", {"D": "pb", "G": "a", "S": "br", "B": "VSS"}),
        ("XRREF", "rref", {"A1": "br", "B1": "VSS", "B": "VSS"}),
        ("XP1", "ref_p1", {"D": "a", "G": "pb", "S": "VDD", "B": "VDD"}),
        ("XP2", "ref_p2", {"D": "pb", "G": "pb", "S": "VDD", "B": "VDD"}),
        ("XSP", "start_pull", {"D": "st", "G": "VSS", "S": "VDD", "B": "VDD"}),
        ("XSS", "start_sense", {"D": "st", "G": "br", "S": "VSS", "B": "VSS"}),
        ("XSK", "start_kick", {"D": "pb", "G": "st", "S": "VSS", "B": "VSS"}),
        ("XPB1", "p_vb1", {"D": "vb1", "G": "pb", "S": "VDD", "B": "VDD"}),
        ("XPB2", "p_vb2", {"D": "vb2", "G": "pb", "S": "VDD", "B": "VDD"}),
        ("XPB3", "p_vb3", {"D": "vb3", "G": "pb", "S": "VDD", "B": "VDD"}),
        ("XPB4", "p_vb4", {"D": "vb4", "G": "pb", "S": "VDD", "B": "VDD"}),
        ("XPBP", "p_vbp", {"D": "yp", "G": "pb", "S": "VDD", "B": "VDD"}),
        ("XDB1", "decap_vb1", {"D": "VSS", "G": "vb1", "S": "VSS", "B": "VSS"}),
        ("XDB4", "decap_vb4", {"D": "VSS", "G": "vb4", "S": "VSS", "B": "VSS"}),
        ("XDPB", "decap_pb", {"D": "VDD", "G": "pb", "S": "VDD", "B": "VDD"}),
        ("XDBP", "decap_yp", {"D": "VDD", "G": "yp", "S": "VDD", "B": "VDD"}),
    ],
}

BUFFER = {
    "title": "Source follower that drives the 50 ohm port from its own supply",
    "ports": [("IN", "ipin"), ("OUT", "opin"), ("VDDB", "iopin"), ("VSS", "iopin")],
    "cells": [
        ("XF", "follower", {"D": "VDDB", "G": "gf", "S": "OUT", "B": "VSS"}),
        ("XK", "sink", {"D": "OUT", "G": "vk", "S": "VSS", "B": "VSS"}),
        ("XKR", "sink_replica", {"D": "vk", "G": "vk", "S": "VSS", "B": "VSS"}),
        ("XRK", "rsink", {"A1": "VDDB", "B1": "vk", "B": "VSS"}),
        ("XRT", "rtop", {"A1": "VDDB", "B1": "vbf", "B": "VSS"}),
        ("XRBT", "rbottom", {"A1": "vbf", "B1": "VSS", "B": "VSS"}),
        ("XRG", "rgate", {"A1": "vbf", "B1": "gf", "B": "VSS"}),
        ("XCB", "coupling", {"TOP1": "IN", "BOT1": "gf", "B": "VSS"}),
        ("XDBF", "decap_vbf", {"D": "VSS", "G": "vbf", "S": "VSS", "B": "VSS"}),
    ],
}


def pins(path):
    """The pins of a symbol as (name, x, y) at their connection points."""
    found = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+)", line)
        if match:
            found.append((match[3], float(match[1]) + 2.5, float(match[2]) + 2.5))
    if not found:
        raise ValueError(f"{path} has no pins")
    return found


def schematic(block, table, symbols):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{table['title']}. Written by lna/schematics.py from its connection tables.}} 0 -160 0 0 0.5 0.5 {{}}"]
    label = 0
    for index, (name, role, nets) in enumerate(table["cells"]):
        symbol = f"{block}_{role}"
        x, y = 400 * (index % COLUMNS), 240 * (index // COLUMNS)
        lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}")

        # Label every pin of the symbol with its net
        found = pins(Path(symbols) / f"{symbol}.sym")
        if sorted(pin for pin, _, _ in found) != sorted(nets):
            raise ValueError(f"{block}: {name} joins pins {sorted(nets)}, but {symbol} has {sorted(pin for pin, _, _ in found)}")
        for pin, px, py in found:
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} {0 if px < 0 else 2} 0 {{name=l{label} lab={nets[pin]}}}")

    # Place the block's ports in the order of its subcircuit
    for index, (port, kind) in enumerate(table["ports"]):
        lines.append(f"C {{{kind}.sym}} -300 {40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python lna/schematics.py")
    parser.add_argument("--symbols", default=str(ROOT / "build" / "lna" / "symbols"))
    parser.add_argument("--out", default=str(ROOT / "lna"))
    arguments = parser.parse_args(argv)
    for block, table in (("lna", LNA), ("lna_buffer", BUFFER)):
        try:
            text = schematic(block, table, arguments.symbols)
        except (OSError, ValueError) as error:
            print(f"lna/schematics.py: {error}", file=sys.stderr)
            return 1
        (Path(arguments.out) / f"{block}.sch").write_text(text)
        print(f"wrote {block}.sch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
