# LNA wiring allowance

import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from kitspice import KIT, ROOT, run

sys.path.insert(0, str(ROOT / "lna"))

import allowance  # noqa: E402
import cells  # noqa: E402
from hebrix import spicefile  # noqa: E402
from hebrix.kits import sg13g2  # noqa: E402

SPICE = ROOT / "build" / "lna" / "spice"
GDS = ROOT / "build" / "lna" / "gds"
PARAMS = tomllib.loads(cells.PARAMS.read_text())
TABLE = PARAMS["allowance"]
LISTED = [*TABLE["gates"], *TABLE["gate_resistance"], *TABLE["plates"]]
PREFIXES = ("cnode_", "cgate_", "cplate_", "rwiring_")

# Nets of the drawn schematic: the bottom plates of C2 and CP face the gates of M2 and MP, and C3's faces node d
GATES = {"m2": ("XM2", "g2"), "mp": ("XMP", "gp"), "m3": ("XM3", "g3")}
PLATES = {"c2": "g2", "cp": "gp", "c3": "d"}


def block_cards(path):
    """The cards of .subckt lna by their first word, and every net they reach."""
    netlist = spicefile.read(path)
    assert "lna" in netlist.subcircuits, f"{path} has no .subckt lna"
    cards = netlist.subcircuits["lna"].cards
    found = {card.name: list(card.words) for card in cards}
    nets = {net for card in cards for net in card.nodes}
    return found, nets, {card.name: card.nodes for card in cards}


def allowance_cards(found):
    return sorted(name for name in found if name.lower().startswith(PREFIXES))


def built(name):
    path = SPICE / name
    assert path.exists(), f"{path} is missing; run make lna"
    return path


def test_allowance_netlist_holds_every_element():
    found, nets, reached = block_cards(built("lna_allowance.spice"))
    print(f"allowance cards: {', '.join(allowance_cards(found))}")

    # Check the node and gate capacitors
    for node in TABLE["nodes"]:
        assert found[f"Cnode_{node}"][1:] == [node, "VSS", f"{TABLE['node_capacitance']:.6g}"]
    assert found["Cgate_m2"][1:] == ["g2", "VSS", f"{TABLE['gate_capacitance']:.6g}"]

    # Check each gate resistor and the renamed gate of its device alone
    for role, (instance, net) in GATES.items():
        assert found[f"Rwiring_{role}"][1:] == [net, f"{net}_wiring", f"{TABLE['gate_resistance'][role]:.6g}"]
        supply = "VDD" if role == "mp" else "VSS"
        assert found[instance] == [instance, "sum", f"{net}_wiring", supply, supply, f"lna_{role}"]
        others = [name for name, nodes in reached.items() if f"{net}_wiring" in nodes]
        assert sorted(others) == sorted([instance, f"Rwiring_{role}"])
        assert net in nets

    # Check each plate on its bottom plate's net
    for role, net in PLATES.items():
        assert found[f"Cplate_{role}"][1:3] == [net, "VSS"]
        assert float(found[f"Cplate_{role}"][3]) > 0

    # Count one element for each node and each listed role
    assert len(allowance_cards(found)) == len(TABLE["nodes"]) + len(LISTED)


def test_plain_schematic_holds_no_allowance():
    found, nets, _ = block_cards(built("lna.spice"))
    print(f"plain schematic: {len(found)} cards in lna")
    assert allowance_cards(found) == []
    assert not [net for net in nets if net.endswith("_wiring")]
    assert found["XM2"] == ["XM2", "sum", "g2", "VSS", "VSS", "lna_m2"]


def test_extracted_netlist_of_the_default_run_holds_no_allowance(tmp_path):
    assert (GDS / "lna.gds").exists(), "build/lna is not built"

    # Extract lna as the default run does, with its schematic for the match and the net names
    run(["signoff", "extract", "signoff/lna.toml", "lna", "-j", "1", "--out", str(tmp_path / "log"), "--to", str(tmp_path)])
    text = (tmp_path / "lna.spice").read_text()
    words = {word.lower() for line in text.splitlines() if not line.startswith("*") for word in line.split()}
    print(f"extracted lna: {len(text.splitlines())} lines")
    assert not [word for word in words if word.startswith(PREFIXES) or "_wiring" in word]
    assert "g2" in words and "g3" in words


def test_c2_plate_matches_hand_calculation():
    found, _, _ = block_cards(built("lna_allowance.spice"))
    values = PARAMS["lna"]["c2"]

    # Take the bottom plate as the dielectric grown by the Metal5 enclosure, tab left out
    side = values["w"] + 2 * KIT.rule("metal5_enclose_mim") / 1000
    assert values["w"] == values["l"]
    units = sum(values["units"])
    hand = units * (sg13g2.METAL5_AREA * side ** 2 + sg13g2.METAL5_PERIMETER * 4 * side)
    script = float(found["Cplate_c2"][3])
    print(f"C2 plate: script {script * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF for {units} units of {side:g} um")
    assert script == pytest.approx(hand, rel=0.03)


def test_plate_is_the_drawn_metal5_under_the_mim():
    values = PARAMS["lna"]["c2"]
    area, perimeter = allowance.plate(KIT, {key: value for key, value in values.items() if key != "primitive"})

    # Read the unit cell of the drawn C2 and keep the Metal5 piece that the MIM sits on
    layout = db.Layout()
    layout.read(str(GDS / "lna_c2.gds"))
    units = [cell for cell in layout.each_cell() if cell.name.endswith("_unit")]
    assert len(units) == 1, f"lna_c2.gds holds {len(units)} unit cells"
    metal5 = db.Region(units[0].begin_shapes_rec(layout.layer(*KIT.layers["metal5"]))).merged()
    mim = db.Region(units[0].begin_shapes_rec(layout.layer(*KIT.layers["mim"])))
    bottom = metal5.interacting(mim)
    print(f"drawn plate {bottom.area() / 1e6:.2f} um2 and {bottom.perimeter() / 1e3:.2f} um, script {area:.2f} um2 and {perimeter:.2f} um")
    assert bottom.count() == 1
    assert bottom.area() / 1e6 == pytest.approx(area, abs=1e-6)
    assert bottom.perimeter() / 1e3 == pytest.approx(perimeter, abs=1e-6)


def variant(tmp_path, old, new):
    """A copy of lna/params.toml with old replaced by new, which must occur in it once."""
    text = cells.PARAMS.read_text()
    assert text.count(old) == 1, f"{old!r} is not in lna/params.toml once"
    path = tmp_path / "params.toml"
    path.write_text(text.replace(old, new))
    return path


def netlist_copy(tmp_path, old="", new=""):
    text = built("lna.spice").read_text()
    assert text.count(old) >= 1
    path = tmp_path / "lna.spice"
    path.write_text(text.replace(old, new) if old else text)
    return path


@pytest.mark.parametrize("old, new, says", [
    ('nodes = ["d", "g3", "sum", "OUT"]', 'nodes = ["d", "g33", "sum", "OUT"]', "no net g33"),
    ('gates = ["m2", "mp"]', 'gates = ["m2", "rg2"]', "lna_rg2 has no port G"),
    ('plates = ["c2", "cp", "c3"]', 'plates = ["c2", "m3"]', "lna.m3 is a mos"),
    ('nodes = ["d", "g3", "sum", "OUT"]', 'nodes = ["d", "g3", "d"]', "names an entry twice"),
    ("gate_resistance = {m2 = 5.0, mp = 5.0, m3 = 10.0}", "gate_resistance = {m2 = 0.0, mp = 5.0, m3 = 10.0}", "not a positive number"),
    ("gate_capacitance = 40e-15", "gate_capacitance = -40e-15", "not a positive number"),
    ("gate_capacitance = 40e-15", "gate_capacitances = 40e-15", "unknown keys gate_capacitances"),
    ("plates = [\"c2\", \"cp\", \"c3\"]\n", "", "has no plates"),
    ('gates = ["m2", "mp"]', 'gates = ["m2", "mq"]', "names mq, which lna does not hold"),
])
def test_wrong_allowance_fails(tmp_path, old, new, says):
    params = variant(tmp_path, old, new)
    with pytest.raises(allowance.AllowanceError, match=says) as error:
        allowance.build(netlist_copy(tmp_path), params)
    print(f"refused: {error.value}")
    assert not (tmp_path / "lna_allowance.spice").exists()


def test_least_resistance_passes(tmp_path):
    params = variant(tmp_path, "gate_resistance = {m2 = 5.0, mp = 5.0, m3 = 10.0}", "gate_resistance = {m2 = 1e-3, mp = 5.0, m3 = 10.0}")
    path = allowance.build(netlist_copy(tmp_path), params)
    found, _, _ = block_cards(path)
    print(f"Rwiring_m2: {' '.join(found['Rwiring_m2'])}")
    assert found["Rwiring_m2"][3] == "0.001"


@pytest.mark.parametrize("old, new, says", [
    ("XM3 sum g3 VSS VSS lna_m3\n", "", "places lna_m3 0 times"),
    ("XC2 IN g2 VSS lna_c2\n", "XC2 IN g2 VSS lna_c2\nXC2B IN g2 VSS lna_c2\n", "places lna_c2 2 times"),
    ("XC1 TOP1 BOT1 cap_cmim w=25.75u l=25.75u\n", "", "holds 3 units from IN to g2"),
    (".ends\n", "", "opens inside .subckt lna"),
    (".subckt lna IN OUT VDD VSS", ".subckt core IN OUT VDD VSS", "no .subckt lna"),
    (".subckt lna_m2 D G S B", ".subckt lna_m2 D S B", "no port G"),
])
def test_garbled_netlist_fails(tmp_path, old, new, says):
    with pytest.raises(allowance.AllowanceError, match=says) as error:
        allowance.build(netlist_copy(tmp_path, old, new))
    print(f"refused: {error.value}")


def test_truncated_netlist_fails(tmp_path):
    text = built("lna.spice").read_text()
    path = tmp_path / "lna.spice"
    path.write_text(text[:text.index("\n", text.index(".subckt lna_m1 ")) + 1])
    with pytest.raises(allowance.AllowanceError, match="has no .ends") as error:
        allowance.build(path)
    print(f"refused: {error.value}")


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "lna" / "allowance.py"), "--netlist", str(tmp_path / "lna.spice")],
                          capture_output=True, text=True)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert "lna.spice" in done.stderr and not (tmp_path / "lna_allowance.spice").exists()
