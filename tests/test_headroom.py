# Saturation headroom bench

import os
import re
import shutil
import subprocess

import pytest

import kitspice
from hebrix import spice

ROOT = kitspice.ROOT
CASES = kitspice.CASES
BENCH = ROOT / "benches" / "headroom.py"
CELL = "sg13g2_mirror_nmos_w2_l1_r4_cw2_cl0p5_d1"
SCHEMATIC = ROOT / "build" / "sg13g2" / "spice" / f"{CELL}.spice"
MIRROR = CASES / "headroom_mirror.toml"
PARALLEL = CASES / "headroom_parallel.spice"
PARALLEL_BENCH = CASES / "headroom_parallel.toml"
TYPICAL = [
    kitspice.library("tt"),
    f".lib {kitspice.NGSPICE / 'models' / 'cornerMOShv.lib'} mos_tt",
    ".temp 27",
    ".param vdd=1.2",
]

# Printed values carry three decimals in mV
EXACT_MV = 0.002
EXTRACTED_MV = 10.0


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """The typical corner's header and the kit's ngspice init, in the form signoff supplies them."""
    folder = tmp_path_factory.mktemp("kit")
    (folder / "header.spice").write_text("* typical\n" + "\n".join(TYPICAL) + "\n")
    shutil.copy(kitspice.NGSPICE / ".spiceinit", folder / ".spiceinit")
    return folder


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert (ROOT / "build" / "sg13g2" / "gds" / f"{CELL}.gds").exists(), "build/sg13g2 is not built"
    folder = tmp_path_factory.mktemp("extracted")
    kitspice.run(["signoff", "extract", "signoff/sg13_tile.toml", CELL, "-j", "1", "--out", str(folder / "log"), "--to", str(folder)])
    return folder / f"{CELL}.spice"


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    """Headroom of the mirror's schematic devices in mV, read by classic probes."""
    assert SCHEMATIC.exists(), "build/sg13g2 is not built"
    values = _probe(tmp_path_factory.mktemp("probe"), "headroom_mirror_probe.sp", SCHEMATIC,
                    [("xm4", "vds"), ("xm4", "vdss"), ("xm4", "ids"), ("xm2", "vds"), ("xm2", "vdss")])

    # Check that 80 uA flows through the output stack across half the supply
    print(f"output current {values['xm4', 'ids'] * 1e6:.3f} uA, stack {values['xm4', 'vds'] + values['xm2', 'vds']:.6f} V")
    assert values["xm4", "ids"] == pytest.approx(80e-6, rel=0.02)
    assert values["xm4", "vds"] + values["xm2", "vds"] == pytest.approx(0.6, abs=1e-6)
    return {name: 1000 * (values[device, "vds"] - values[device, "vdss"]) for name, device in (("M4", "xm4"), ("M2", "xm2"))}


def _probe(folder, case, netlist, wanted):
    labels = {(device, quantity): f"@n.xdut.{device}.nsg13_lv_nmos[{quantity}]" for device, quantity in wanted}
    found = kitspice.deck(folder, case, TYPICAL + [f".include {netlist}"], list(labels.values()))
    values = {key: found[label] for key, label in labels.items()}
    print(", ".join(f"{device} {quantity} {value:.6g}" for (device, quantity), value in values.items()))
    return values


def bench(kit, folder, description, netlist, **changes):
    """Run the bench from the project's root with the environment that signoff gives it; None drops a variable."""
    run = folder / "run"
    run.mkdir(exist_ok=True)
    environment = dict(
        os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(kit),
        SIGNOFF_HEADER=str(kit / "header.spice"), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(run),
        SIGNOFF_CORNER="typical", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_SEED="",
    )
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    print(f"running the bench on {netlist.name} with {description.name}")
    done = subprocess.run(["python3", str(BENCH), str(description)], cwd=ROOT, capture_output=True, text=True, env=environment, timeout=900)
    print(done.stdout + done.stderr, end="")
    return done


def headroom(done, names=("M4", "M2")):
    """The figures of the named devices of a bench that ran."""
    assert done.returncode == 0, done.stderr
    assert not done.stderr, done.stderr
    found = spice.figures(done.stdout, [f"headroom_{name}_mv" for name in names])
    return {name: found[f"headroom_{name}_mv"] for name in names}


def refused(done, words):
    assert done.returncode != 0, f"the bench passed\n{done.stdout}"
    assert words in done.stderr, done.stderr
    assert "_mv = " not in done.stdout, done.stdout


def written(folder, text, name):
    path = folder / name
    path.write_text(text)
    return path


def changed(folder, case, edits, name):
    """A copy of a case in folder with each old text, which must occur, replaced by its new one."""
    text = case.read_text()
    for old, new in edits:
        assert old in text, f"{old!r} is not in {case.name}"
        text = text.replace(old, new)
    return written(folder, text, name)


# Mirror against the classic probe

def test_schematic_matches_classic_probe(kit, probe, tmp_path):
    found = headroom(bench(kit, tmp_path, MIRROR, SCHEMATIC))
    for name, value in probe.items():
        print(f"{name}: bench {found[name]:.3f} mV, probe {value:.3f} mV")
        assert found[name] == pytest.approx(value, abs=EXACT_MV)


def test_extracted_lies_near_the_schematic_probe(kit, probe, extracted, tmp_path):
    done = bench(kit, tmp_path, MIRROR, extracted)
    found = headroom(done)
    for name, value in probe.items():
        print(f"{name}: extracted {found[name]:.3f} mV, schematic probe {value:.3f} mV")
        assert found[name] == pytest.approx(value, abs=EXTRACTED_MV)

    # Check that every finger of both output devices was read
    assert "M4 matches 8 instances" in done.stdout
    assert "M2 matches 8 instances" in done.stdout


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
@pytest.mark.parametrize("order", ["M4 first", "M2 first"])
def test_two_devices_in_both_orders(kit, probe, extracted, tmp_path, netlist, order):
    assert abs(probe["M4"] - probe["M2"]) > 2 * EXTRACTED_MV, "the two devices are too close to tell apart"
    description = MIRROR
    if order == "M2 first":
        text = MIRROR.read_text()
        m4, m2 = (re.search(rf"^ *\{{name = \"{name}\".*\n", text, re.MULTILINE)[0] for name in ("M4", "M2"))
        description = written(tmp_path, text.replace(m4 + m2, m2 + m4), "swapped.toml")
    done = bench(kit, tmp_path, description, SCHEMATIC if netlist == "schematic" else extracted)
    found = headroom(done)
    printed = sorted(found, key=lambda name: done.stdout.index(f"headroom_{name}_mv = "))
    assert printed == (["M4", "M2"] if order == "M4 first" else ["M2", "M4"])
    tolerance = EXACT_MV if netlist == "schematic" else EXTRACTED_MV
    for name, value in probe.items():
        assert found[name] == pytest.approx(value, abs=tolerance)


def test_through_signoff(kit, extracted, tmp_path):
    out = tmp_path / "signoff"
    text = kitspice.run(["signoff", "sim", "tests/cases/headroom_signoff.toml", "headroom", "--corner", "typical", "-j", "1", "--out", str(out)])
    figures = {name.lower(): value for name, value in kitspice.figures(text, ["headroom_M4_mv", "headroom_M2_mv"]).items()}

    # Compare with the bench run here on the same extraction
    found = headroom(bench(kit, tmp_path, MIRROR, extracted))
    for name in ("M4", "M2"):
        print(f"{name}: signoff {figures[f'headroom_{name.lower()}_mv']} mV, here {found[name]:.3f} mV")
        assert figures[f"headroom_{name.lower()}_mv"] == pytest.approx(found[name], abs=0.01)
    deck = (out / "spec" / "headroom" / "typical" / "headroom.sp").read_text()
    assert "header.spice" in deck and "cells.spice" in deck



# Drain current

def test_current_matches_the_mirror_ratio(kit, tmp_path):
    done = bench(kit, tmp_path, MIRROR, SCHEMATIC)
    found = spice.figures(done.stdout, ["current_M4_ma", "current_M2_ma"])

    # Take four times the 20 uA reference, the mirror's 1:4 ratio, through both devices of the output stack
    for name, value in found.items():
        print(f"{name}: bench {value * 1000:.3f} uA, hand 80 uA")
        assert value == pytest.approx(0.080, rel=0.02)


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_current_sums_every_instance(kit, tmp_path, order):
    netlist = PARALLEL
    if order == "long first":
        netlist = changed(tmp_path, PARALLEL, [("l=0.13u", "l=SHORT"), ("l=1u", "l=0.13u"), ("l=SHORT", "l=1u")], "long_first.spice")
    values = _probe(tmp_path, "headroom_parallel_probe.sp", netlist, [(device, "ids") for device in ("xa", "xb")])
    assert abs(abs(values["xa", "ids"]) - abs(values["xb", "ids"])) > 1e-5, "the two devices carry too alike a current"
    total = 1000 * (abs(values["xa", "ids"]) + abs(values["xb", "ids"]))
    done = bench(kit, tmp_path, PARALLEL_BENCH, netlist)
    found = spice.figures(done.stdout, ["current_M1_ma"])["current_M1_ma"]
    print(f"M1: bench {found:.4f} mA, probes {total:.4f} mA")
    assert found == pytest.approx(total, abs=1e-4)


# Least of several instances

@pytest.mark.parametrize("order", ["short first", "long first"])
def test_least_of_unequal_instances_in_both_orders(kit, tmp_path, order):
    netlist = PARALLEL
    if order == "long first":
        netlist = changed(tmp_path, PARALLEL, [("l=0.13u", "l=SHORT"), ("l=1u", "l=0.13u"), ("l=SHORT", "l=1u")], "long_first.spice")
    values = _probe(tmp_path, "headroom_parallel_probe.sp", netlist, [(device, quantity) for device in ("xa", "xb") for quantity in ("vds", "vdss")])
    each = {device: 1000 * (values[device, "vds"] - values[device, "vdss"]) for device in ("xa", "xb")}
    least = min(each, key=each.get)
    print(f"xa {each['xa']:.3f} mV, xb {each['xb']:.3f} mV, least at {least}")
    assert abs(each["xa"] - each["xb"]) > 10

    done = bench(kit, tmp_path, PARALLEL_BENCH, netlist)
    assert headroom(done, ["M1"])["M1"] == pytest.approx(each[least], abs=EXACT_MV)
    assert "M1 matches 2 instances" in done.stdout and f"at xdut.{least}," in done.stdout


def test_devices_inside_a_subcircuit_are_found(kit, tmp_path):
    text = PARALLEL.read_text() + ".subckt headroom_wrapped D G S B\nXP D G S B headroom_parallel\n.ends headroom_wrapped\n"
    netlist = written(tmp_path, text, "wrapped.spice")
    description = changed(tmp_path, PARALLEL_BENCH, [('cell = "headroom_parallel"', 'cell = "headroom_wrapped"')], "wrapped.toml")
    flat = headroom(bench(kit, tmp_path, PARALLEL_BENCH, PARALLEL), ["M1"])
    done = bench(kit, tmp_path, description, netlist)
    assert headroom(done, ["M1"]) == flat
    assert "at xdut.xp.x" in done.stdout


# Devices that are not there

def test_netlist_without_the_device_fails(kit, extracted, tmp_path):
    lines = extracted.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not (line.startswith("X") and " CASC__label3xt0 " in line and " OUT__label1" in line)]
    print(f"dropped the {len(lines) - len(kept)} output cascode fingers")
    assert len(lines) - len(kept) == 8
    refused(bench(kit, tmp_path, MIRROR, written(tmp_path, "".join(kept), f"{CELL}.spice")), "no MOS instance")


@pytest.mark.parametrize("edit, words", [
    (('gate = "G"', 'gate = "D"'), "no MOS instance"),
    (('source = "S"', 'source = "X3"'), "the net x3 is not in"),
])
def test_device_not_in_the_cell_fails(kit, tmp_path, edit, words):
    description = changed(tmp_path, PARALLEL_BENCH, [edit], "case.toml")
    refused(bench(kit, tmp_path, description, PARALLEL), words)


# Matches the bench can't decide

def test_nmos_and_pmos_on_the_same_nets_fail(kit, tmp_path):
    netlist = changed(tmp_path, PARALLEL, [("D B sg13_lv_nmos w=2u l=1u", "D B sg13_lv_pmos w=2u l=1u")], "mixed.spice")
    refused(bench(kit, tmp_path, PARALLEL_BENCH, netlist), "must give its model")

    # Name the model to pick the nmos
    description = changed(tmp_path, PARALLEL_BENCH, [('source = "S"}', 'source = "S", model = "sg13_lv_nmos"}')], "nmos.toml")
    done = bench(kit, tmp_path, description, netlist)
    assert "M1" in headroom(done, ["M1"]) and "M1 is xdut.xa" in done.stdout


def test_wiring_that_joins_two_nets_fails(kit, tmp_path):
    netlist = changed(tmp_path, PARALLEL, [("Rw3 G G__label1xt0 2.0\n", "Rw3 G G__label1xt0 2.0\nRw4 D__label0xt0 S__a_10_20t0 1.0\n")], "short.spice")
    refused(bench(kit, tmp_path, PARALLEL_BENCH, netlist), "joins the net")


def test_two_devices_on_one_instance_fail(kit, tmp_path):
    description = changed(tmp_path, PARALLEL_BENCH, [(
        '{name = "M1", drain = "D", gate = "G", source = "S"},',
        '{name = "M1", drain = "D", gate = "G", source = "S"},\n    {name = "M2", drain = "S", gate = "G", source = "D"},',
    )], "twice.toml")
    refused(bench(kit, tmp_path, description, PARALLEL), "both match")


# Missing or garbled inputs

def test_missing_description_fails(kit, tmp_path):
    refused(bench(kit, tmp_path, tmp_path / "absent.toml", SCHEMATIC), "cannot read the bench description")


GARBLED = {
    "toml": (('{name = "M4"', "{name = M4"), "cannot read the bench description"),
    "no_gate": (('gate = "CASC", ', ""), "lacks gate"),
    "unknown_key": (('against = "IN"', 'aganist = "IN"'), "unknown keys aganist"),
    "against_no_port": (('against = "IN"', 'against = "VDD"'), "not another port"),
    "port_order": (('ports = ["IN", "OUT"', 'ports = ["OUT", "IN"'), "in the netlist, not OUT IN"),
    "port_undriven": (('    {port = "B", volts = 0},\n', ""), "needs one source"),
    "port_driven_twice": (('{port = "S", volts = 0}', '{port = "B", volts = 0}'), "needs one source"),
    "volts_and_amps": (("amps = 20e-6}", "amps = 20e-6, volts = 0.3}"), "one of volts or amps"),
    "value_with_card": (('volts = "vdd/2"', 'volts = "vdd/2\\n.end"'), "neither a number nor a plain expression"),
    "value_boolean": (('volts = "vdd/2"', "volts = true"), "neither a number nor a plain expression"),
    "name_with_space": (('name = "M4"', 'name = "M 4"'), "not a plain name"),
    "name_twice": (('name = "M4"', 'name = "M2"'), "repeat"),
    "net_number": (('drain = "OUT"', "drain = 3"), "not a net name"),
    "model_unknown": (('gate = "CASC", ', 'gate = "CASC", model = "nfet", '), "none of"),
    "cell_unknown": (('cell = "sg13g2_mirror', 'cell = "sg13g2_mirrors'), "has no .subckt"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_description_fails(kit, tmp_path, case):
    edit, words = GARBLED[case]
    refused(bench(kit, tmp_path, changed(tmp_path, MIRROR, [edit], "garbled.toml"), SCHEMATIC), words)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_environment_fails(kit, tmp_path, name):
    refused(bench(kit, tmp_path, MIRROR, SCHEMATIC, **{name: None}), f"{name} not set")


def test_missing_header_file_fails(kit, tmp_path):
    refused(bench(kit, tmp_path, MIRROR, SCHEMATIC, SIGNOFF_HEADER=str(tmp_path / "absent.spice")), "is not a file")


# Simulations that fail

def test_header_without_models_fails(kit, tmp_path):
    header = written(tmp_path, "* no models\n.param vdd=1.2\n", "header.spice")
    refused(bench(kit, tmp_path, MIRROR, SCHEMATIC, SIGNOFF_HEADER=str(header)), "ngspice failed")


@pytest.mark.parametrize("printed", ["", "vds_0 = 3.1e-01\n", "vds_0 = 3.1e-01\nvdss_0 = garbled\n", "vds_0 = 3.1e-01\nvds_0 = 3.1e-01\n"],
                         ids=["nothing", "no_vdss", "garbled_vdss", "vds_twice"])
def test_ngspice_printing_no_value_fails(kit, tmp_path, printed):
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in = written(tools, f"#!/bin/sh\nprintf '{printed}'\n", "ngspice")
    stand_in.chmod(0o755)
    path = f"{tools}:{os.environ['PATH']}"
    refused(bench(kit, tmp_path, PARALLEL_BENCH, PARALLEL, PATH=path), "ngspice printed")
