# LNA wiring budget

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "lna"))

import allowance  # noqa: E402
import budget  # noqa: E402
import cells  # noqa: E402
from hebrix.kits import sg13g2  # noqa: E402

CASE = ROOT / "tests" / "cases" / "budget_lna.spice"
TABLE = allowance.settings(cells.PARAMS)

# Metal2 sheet resistance in ohm per square, Magic extraction rules of the kit, style ngspice, default variant (resist allm2)
METAL2_SHEET = 0.088

# Squares of Metal2 from each coupling capacitor to its device's gates in the case
SQUARES = {"m2": 10 / 2 + 20 + 10 / 2, "mp": 25 / 2, "m3": 50 + 25 / 2}

# Nets of each gate role, and the element of the case whose value moves each net's capacitance to VSS
GATE_NETS = {"m2": "g2", "mp": "gp", "m3": "g3"}
TUNED = {"d": "Cw1", "g3": "Cw3", "sum": "Cw4", "OUT": "Cw6", "m2": "Cw7", "mp": "Cw9"}


def with_value(text, element, value):
    """The netlist with the value of one two-node element replaced."""
    changed, count = re.subn(rf"^({element} \S+ \S+) \S+$", rf"\g<1> {value:.9g}", text, flags=re.MULTILINE)
    assert count == 1, f"the case has no element {element}"
    return changed


def with_wiring(text, net, factor):
    """The netlist with every wiring resistor of a net scaled."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Rw") and all(word.split("__")[0] == net for word in words[1:3]):
            line = f"{words[0]} {words[1]} {words[2]} {float(words[3]) * factor:.9g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "lna.spice"
    path.write_text(text)
    return path


def items(path):
    found, _ = budget.check(path)
    for item in found:
        print(f"{item.kind} {item.name}: {item.value:.6g} of {item.budget:.6g}")
    return {(item.kind, item.name): item for item in found}


def run(path, capsys):
    code = budget.main([str(path)])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out, err


def label(kind, name):
    return f"{GATE_NETS[name]} ({name})" if kind == "gate capacitance" else name


def with_capacitance(text, kind, name, value):
    """The netlist with the named item's capacitance moved to value, by moving one of its capacitors to VSS."""
    base = items(CASE)[(kind, label(kind, name))].value
    element = TUNED[name]
    current = float(re.search(rf"^{element} \S+ \S+ (\S+)$", text, re.MULTILINE)[1])
    return with_value(text, element, current + value - base)


def test_case_within_budget(capsys):
    code, out, _ = run(CASE, capsys)
    assert code == 0
    assert "budget: all 9 items within budget" in out


@pytest.mark.parametrize("factor, passed", [(0.995, True), (1.005, False)])
@pytest.mark.parametrize("node", TABLE["nodes"])
def test_node_capacitance_just_past_budget(tmp_path, capsys, node, factor, passed):
    limit = TABLE["node_capacitance"]
    path = write(tmp_path, with_capacitance(CASE.read_text(), "node capacitance", node, limit * factor))
    item = items(path)[("node capacitance", node)]
    assert item.value == pytest.approx(limit * factor, rel=1e-6)
    assert item.passed is passed
    code, out, _ = run(path, capsys)
    assert code == (0 if passed else 1)
    assert f"node capacitance {node}: {item.value * 1e15:.2f} fF of {limit * 1e15:.2f} fF, {'pass' if passed else 'FAIL'}" in out


@pytest.mark.parametrize("factor, passed", [(0.995, True), (1.005, False)])
@pytest.mark.parametrize("role", TABLE["gates"])
def test_gate_capacitance_just_past_budget(tmp_path, capsys, role, factor, passed):
    limit = TABLE["gate_capacitance"]
    path = write(tmp_path, with_capacitance(CASE.read_text(), "gate capacitance", role, limit * factor))
    item = items(path)[("gate capacitance", label("gate capacitance", role))]
    assert item.value == pytest.approx(limit * factor, rel=1e-6)
    assert item.passed is passed
    code, _, _ = run(path, capsys)
    assert code == (0 if passed else 1)


@pytest.mark.parametrize("factor, passed", [(0.995, True), (1.005, False)])
@pytest.mark.parametrize("role", list(TABLE["gate_resistance"]))
def test_gate_resistance_just_past_budget(tmp_path, capsys, role, factor, passed):
    limit = TABLE["gate_resistance"][role]
    hand = METAL2_SHEET * SQUARES[role]
    path = write(tmp_path, with_wiring(CASE.read_text(), GATE_NETS[role], limit * factor / hand))
    item = items(path)[("gate resistance", role)]
    assert item.value == pytest.approx(limit * factor, rel=1e-6)
    assert item.passed is passed
    code, out, _ = run(path, capsys)
    assert code == (0 if passed else 1)
    assert f"gate resistance {role}: {item.value:.2f} ohm of {limit:.2f} ohm, {'pass' if passed else 'FAIL'}" in out


def test_strap_resistance_matches_hand_calculation():
    found = items(CASE)
    for role, squares in SQUARES.items():
        print(f"{role}: {squares:g} squares of Metal2 at {METAL2_SHEET} ohm is {squares * METAL2_SHEET:.4g} ohm")
        assert found[("gate resistance", role)].value == pytest.approx(squares * METAL2_SHEET, rel=1e-9)


def test_plate_matches_hand_calculation():
    # Take the MIM's side plus Metal5's enclosure on both sides, and the tab that the generator draws down to the plate's pad
    side = 31.05 + 2 * sg13g2.KIT.rules["metal5_enclose_mim"].value
    tab_width, tab_length = 0.29, 1.09
    area = side**2 + tab_width * tab_length
    perimeter = 4 * side + 2 * tab_length
    hand = sg13g2.METAL5_AREA * area + sg13g2.METAL5_PERIMETER * perimeter
    print(f"c3 plate: {area:.4f} um2 and {perimeter:.2f} um of Metal5 is {hand * 1e15:.4f} fF")
    assert budget.plate(31.05, 31.05) == pytest.approx(hand, rel=1e-9)

    # Check the node that holds C3's bottom plate loses it
    d = items(CASE)[("node capacitance", "d")]
    assert d.value == pytest.approx(45e-15 - hand, rel=1e-9)


def test_gate_plate_and_wiring_reported_apart(capsys):
    unit = budget.plate(25.75, 25.75)
    g2 = items(CASE)[("gate capacitance", "g2 (m2)")]
    assert g2.value == pytest.approx(40e-15 - 2 * unit, rel=1e-9)
    assert f"to VSS 40.00 fF less the c2 plate {2 * unit * 1e15:.2f} fF" in g2.detail
    _, out, _ = run(CASE, capsys)
    assert f"plate c2 on g2: {2 * unit * 1e15:.2f} fF drawn in 2 units" in out
    assert "can't give the plate apart" in out


def test_coupling_is_not_counted(tmp_path, capsys):
    path = write(tmp_path, with_value(CASE.read_text(), "Cw23", 1e-12))
    found = items(path)
    assert found[("node capacitance", "sum")].value == pytest.approx(25e-15, rel=1e-9)
    assert "coupling to other nets 1002.00 fF not counted" in found[("node capacitance", "sum")].detail
    code, _, _ = run(path, capsys)
    assert code == 0


@pytest.mark.parametrize("kind, values, expected", [
    ("node capacitance", {"d": 50e-15, "sum": 40e-15}, "d"),
    ("node capacitance", {"d": 40e-15, "sum": 50e-15}, "sum"),
    ("gate capacitance", {"m2": 30e-15, "mp": 25e-15}, "m2"),
    ("gate capacitance", {"m2": 25e-15, "mp": 30e-15}, "mp"),
    ("gate resistance", {"m2": 4.0, "mp": 3.5}, "m2"),
    ("gate resistance", {"m2": 3.5, "mp": 4.0}, "mp"),
    ("gate resistance", {"m2": 4.8, "m3": 9.0}, "m2"),
    ("gate resistance", {"m2": 4.0, "m3": 9.0}, "m3"),
])
def test_worst_in_both_orders(tmp_path, capsys, kind, values, expected):
    text = CASE.read_text()
    for name, value in values.items():
        if kind == "gate resistance":
            text = with_wiring(text, GATE_NETS[name], value / (METAL2_SHEET * SQUARES[name]))
        else:
            text = with_capacitance(text, kind, name, value)
    path = write(tmp_path, text)
    found, _ = budget.check(path)
    print(f"{kind}: {', '.join(f'{item.name} at {100 * item.share:.1f} %' for item in found if item.kind == kind)}")

    # Expect the greatest share of its budget, which for m2 against m3 need not be the greatest value
    assert budget.worst(found, kind).name == label(kind, expected)
    _, out, _ = run(path, capsys)
    assert f"{kind} worst: {label(kind, expected)} at" in out


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("OUT", "OUTX"), "no net OUT"),
    (lambda text: re.sub(r"^Cw6 .*\n", "", text, flags=re.MULTILINE), "net OUT has no wiring capacitor to VSS"),
    (lambda text: re.sub(r"^X[45] .*\n", "", text, flags=re.MULTILINE), "no sg13_lv_nmos with d on sum g on g3 s on VSS"),
    (lambda text: re.sub(r"^X11 .*\n", "", text, flags=re.MULTILINE), "no cap_cmim with top on g3 bottom on d"),
    (lambda text: re.sub(r"^Rw22 .*\n", "", text, flags=re.MULTILINE), "no resistor path joins"),
])
def test_missing_net_or_device_fails(tmp_path, capsys, change, message):
    code, _, err = run(write(tmp_path, change(CASE.read_text())), capsys)
    assert code == 1
    assert message in err


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Cw6 OUT__label1xt0 VSS 1.2e-14", "Cw6 OUT__label1xt0 VSS twelve"), "'twelve' is not a number"),
    (lambda text: text.replace("Rw12 OUT OUT__label1xt0 0.88", "Rw12 OUT OUT__label1xt0 0.88 tc=0.01"), "no two-node element"),
    (lambda text: text.replace("Rw12 OUT OUT__label1xt0 0.88", "Rw12 OUT OUT__label1xt0 -0.88"), "a negative value"),
    (lambda text: text.replace(".ends lna\n", ""), ".subckt lna has no .ends"),
    (lambda text: text.replace(".subckt lna", ".subckt lna_buffer").replace(".ends lna", ".ends lna_buffer"), "a .subckt other than lna"),
    (lambda text: text.replace("Rfloat0", "garbage here\nRfloat0"), "an element that this check does not read"),
    (lambda text: text.replace("Rfloat0", ".param wide=1\nRfloat0"), "an element that this check does not read"),
    (lambda text: text.replace("cap_cmim l=31.05u", "cap_rfcmim l=31.05u"), "cap_rfcmim is none of the kit's devices"),
    (lambda text: text.replace("X7 d__a_60_20t1 vb1 ", "X7 vb1 "), "3 nodes where sg13_lv_nmos has 4"),
    (lambda text: text.replace(".ends lna\n", ".ends lna\nRw99 OUT OUT__label1xt0 1\n"), "a card outside .subckt lna"),
    (lambda text: text.replace(".ends lna\n", ".ends lna\n.subckt lna_buffer IN OUT\n.ends lna_buffer\n"), "a second .subckt"),
    (lambda text: "", "no .subckt lna"),
])
def test_garbled_netlist_fails(tmp_path, capsys, change, message):
    code, out, err = run(write(tmp_path, change(CASE.read_text())), capsys)
    assert code == 1
    assert message in err
    assert "items within budget" not in out


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "none.spice"
    done = subprocess.run([sys.executable, str(ROOT / "lna" / "budget.py"), str(missing)], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert f"{missing}: no such netlist" in done.stderr


def test_missing_allowance_table_fails(tmp_path, capsys):
    params = tmp_path / "params.toml"
    params.write_text(cells.PARAMS.read_text().replace("[allowance]", "[allowances]"))
    code = budget.main([str(CASE), "--params", str(params)])
    _, err = capsys.readouterr()
    print(err)
    assert code == 1
    assert "has no [allowance] table" in err
