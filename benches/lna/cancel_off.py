# Noise figure with the cancellation defeated

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from hebrix import spice, spicefile  # noqa: E402

NOISE = ROOT / "build" / "lna" / "benches" / "noise.spice"
BUFFER = ROOT / "build" / "lna" / "spice" / "lna_buffer.spice"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
TIMEOUT = 600


class Failure(Exception):
    pass


def defeat(text, cell, net, farad, path="the netlist"):
    """The netlist with a capacitor from net to the cell's VSS added inside the cell's subcircuit."""
    try:
        subcircuit = spicefile.parse(text, path).subcircuit(cell)
    except spicefile.SpiceFileError as error:
        raise Failure(str(error)) from None
    if "VSS" not in subcircuit.ports:
        raise Failure(f"{cell} has no port VSS among {' '.join(subcircuit.ports)}")

    # Find the net on a card of the cell, joined lines included
    try:
        nodes = {node for card in subcircuit.cards if not card.head.startswith(".") for node in card.nodes}
    except spicefile.SpiceFileError as error:
        raise Failure(str(error)) from None
    if net not in nodes:
        raise Failure(f"no card of {cell} reaches the net {net}")
    lines = text.splitlines()
    end = subcircuit.closing.line - 1
    return "\n".join([*lines[:end], f"CDEFEAT {net} VSS {farad}", *lines[end:]]) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="noise figure of the LNA with the gate of M3 shorted to VSS at RF")
    parser.add_argument("--cell", default="lna")
    parser.add_argument("--net", default="g3", help="the gate net of M3 inside the cell")
    parser.add_argument("--farad", default="1n")
    parser.add_argument("--noise", default=str(NOISE), help="the netlisted noise bench")
    parser.add_argument("--buffer", default=str(BUFFER), help="the netlist of lna_buffer that the noise bench places")
    options = parser.parse_args(arguments)
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise Failure(f"{', '.join(missing)} is not set; signoff runs this bench")
    header, netlist, folder = (Path(os.environ[name]) for name in ENVIRONMENT)
    for path in (header, netlist, Path(options.noise), Path(options.buffer)):
        if not path.is_file():
            raise Failure(f"{path} is missing")

    # Copy the netlist with the defeat and run the noise bench's analysis on it
    copy = folder / "cancel_off_netlist.spice"
    copy.write_text(defeat(netlist.read_text(), options.cell, options.net, options.farad, netlist))
    title, body = Path(options.noise).read_text().split("\n", 1)
    deck = folder / "cancel_off.sp"
    deck.write_text("\n".join([f"* noise of {options.cell} with {options.net} shorted to VSS", f'.include "{header}"', f'.include "{copy}"',
                               f'.include "{options.buffer}"', body]))
    print(f"cancel_off: {options.net} of {options.cell} held to VSS by {options.farad}F, running {deck}")
    noise = spice.run(deck, folder, ["nf_db"], timeout=TIMEOUT, log="cancel_off.log").figures["nf_db"]
    print(f"nf_cancel_off_db = {noise:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (Failure, spice.SpiceError) as error:
        print(f"cancel_off: {error}", file=sys.stderr)
        sys.exit(1)
