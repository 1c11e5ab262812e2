# Device-size peer check against IHP's PCells

from pathlib import Path

import pytest

import kitspice

from hebrix import kits, peer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NMOS = ("sg13_lv_nmos",)


@pytest.fixture(scope="module")
def rows():
    print("drawing and extracting", len(peer.CASES), "cases")
    found = {row.case: row for row in peer.study(peer.CASES, peer.FOLDER / "study")}
    print(peer.table(found.values()))
    return found


# Peers

def test_cases_cover_both_kinds_and_finger_counts():
    assert {(case.kind, case.fingers) for case in peer.CASES} == {(kind, fingers) for kind in ("nmos", "pmos") for fingers in (1, 2, 10)}


@pytest.mark.parametrize("case", peer.CASES, ids=lambda case: case.name("hebrix"))
def test_hebrix_matches_pcell(rows, case):
    row = rows[case]
    print(f"{case.name('hebrix')}: w {row.hebrix.w:g} and {row.pcell.w:g} um, l {row.hebrix.l:g} and {row.pcell.l:g} um, "
          f"fingers {row.hebrix.fingers} and {row.pcell.fingers}")
    assert row.hebrix.model == row.pcell.model == kits.load("sg13g2").devices[case.kind]
    assert row.hebrix.w == pytest.approx(row.pcell.w, rel=peer.TOLERANCE)
    assert row.hebrix.l == pytest.approx(row.pcell.l, rel=peer.TOLERANCE)
    assert row.hebrix.fingers == pytest.approx(row.pcell.fingers, rel=peer.TOLERANCE)
    assert row.pcell.fingers == case.fingers
    assert row.passed, "; ".join(row.misses)


def test_wider_finger_is_found():
    print("drawing the Hebrix finger 10 nm wider than the PCell's")
    [row] = peer.study([peer.MISMATCH], peer.FOLDER / "mismatch")
    print(peer.table([row]))
    assert row.hebrix.w == pytest.approx(2 * 0.51)
    assert row.pcell.w == pytest.approx(2 * 0.5)
    assert not row.passed
    assert [miss for miss in row.misses if miss.startswith("w ")], row.misses


# Reading by hand

def test_two_fingers_by_hand():
    found = peer.read(CASES / "peer_two_fingers.spice", NMOS)
    print(found)
    assert (found.devices, found.fingers) == (2, 2)
    assert found.w == pytest.approx(2.0)
    assert found.l == pytest.approx(0.13)
    assert found.drain_area == pytest.approx(0.38)
    assert found.source_area == pytest.approx(0.68)
    assert found.drain_perimeter == pytest.approx(2.76)
    assert found.source_perimeter == pytest.approx(5.36)


def test_three_fingers_by_hand():
    found = peer.read(CASES / "peer_three_fingers.spice", NMOS)
    print(found)
    assert (found.devices, found.fingers, found.w) == (3, 3, pytest.approx(3.0))
    assert found.drain_area == pytest.approx(0.72)
    assert found.source_area == pytest.approx(0.72)


def test_multiplier_and_gates_count(tmp_path):
    found = peer.read(kitspice.variant(tmp_path, "peer_two_fingers.spice", "w=1u l=0.13u pre_layout=0\nX1", "w=1u l=0.13u m=2 ng=3\nX1"), NMOS)
    print(found)
    assert (found.fingers, found.w) == (7, pytest.approx(3.0))


# Comparison in both orders

@pytest.mark.parametrize("old, new, key", [("w=1u", "w=1.05u", "w"), ("l=0.13u", "l=0.15u", "l")])
def test_unequal_found_both_ways(tmp_path, old, new, key):
    one = peer.read(CASES / "peer_two_fingers.spice", NMOS)
    other = peer.read(kitspice.variant(tmp_path, "peer_two_fingers.spice", old, new), NMOS)
    for first, second in ((one, other), (other, one)):
        misses = peer.compare(first, second)
        print(f"{key}: {misses}")
        assert [miss for miss in misses if miss.startswith(f"{key} ")], misses


def test_unequal_fingers_found_both_ways():
    two = peer.read(CASES / "peer_two_fingers.spice", NMOS)
    three = peer.read(CASES / "peer_three_fingers.spice", NMOS)
    for first, second in ((two, three), (three, two)):
        misses = peer.compare(first, second)
        print(misses)
        assert [miss for miss in misses if miss.startswith("fingers ")], misses


def test_half_percent_is_equal(tmp_path):
    one = peer.read(CASES / "peer_two_fingers.spice", NMOS)
    other = peer.read(kitspice.variant(tmp_path, "peer_two_fingers.spice", "w=1u l=0.13u pre_layout=0\nX1", "w=1.01u l=0.13u pre_layout=0\nX1"), NMOS)
    print(f"w {one.w:g} and {other.w:g} um")
    assert peer.compare(one, other) == peer.compare(other, one) == []


# Refusals

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(peer.PeerError, match="no extracted netlist"):
        peer.read(tmp_path / "none.spice", NMOS)


def test_extraction_that_writes_nothing_fails(tmp_path, monkeypatch):
    stale = tmp_path / "peer_hebrix_nmos_w1_l0p13_f1.spice"
    stale.write_text((CASES / "peer_two_fingers.spice").read_text())
    monkeypatch.setattr(peer, "EXTRACTED", tmp_path)
    monkeypatch.setattr(peer, "run", lambda command, *arguments, **options: print("skipping", *command) or "")
    with pytest.raises(peer.PeerError, match="no extracted netlist"):
        peer.extract(ROOT / "build" / "peer" / "none.toml", [stale.stem])
    assert not stale.exists()


@pytest.mark.parametrize("command", [["false"], ["hebrix-no-such-tool"]])
def test_failed_subprocess_fails(command):
    with pytest.raises(peer.PeerError):
        peer.run(command)


@pytest.mark.parametrize("old, new", [
    ("w=1u l=0.13u pre_layout=0\nX1", "w=one l=0.13u pre_layout=0\nX1"),
    ("ad=0.19p pd=1.38u ", ""),
    ("X0 D G S B sg13_lv_nmos", "X0 D G S B sg13_lv_pmos"),
    ("X0 D G S B", "X0 D G Q B"),
    ("X0 D G S B", "X0 D G B"),
    ("Cw0 B D 2.4022e-16", "L0 B D 1n"),
    ("Cw0 B D 2.4022e-16", "Cw0 B D two"),
    ("X0 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0", "X0 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u"),
    (".subckt peer_case_nmos_f2 D G S B\n", ""),
    (".ends peer_case_nmos_f2", ".subckt other D G S B"),
    (".ends peer_case_nmos_f2", ""),
    (".ends peer_case_nmos_f2", ".ends peer_case_nmos_f2\nCw9 B S 1f"),
    ("* peer_case_nmos_f2", "+ peer_case_nmos_f2"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    path = kitspice.variant(tmp_path, "peer_two_fingers.spice", old, new)
    with pytest.raises(peer.PeerError) as error:
        peer.read(path, NMOS)
    print(error.value)


def test_netlist_without_device_fails(tmp_path):
    text = "".join(line + "\n" for line in (CASES / "peer_two_fingers.spice").read_text().splitlines()
                   if not line.startswith(("X", "+")))
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(peer.PeerError, match="no kit device"):
        peer.read(path, NMOS)


def test_run_folder_outside_build_peer_fails(tmp_path):
    with pytest.raises(peer.PeerError, match="not under"):
        peer.build([peer.MISMATCH], tmp_path)
