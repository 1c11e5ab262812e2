# LNA hand analysis

import argparse
import dataclasses
import functools
import math
import multiprocessing
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "lna"))

import allowance  # noqa: E402
from hebrix import kits, network, spice  # noqa: E402
from hebrix.kits import sg13g2  # noqa: E402

PARAMS = ROOT / "lna" / "params.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
KIT = kits.load("sg13g2")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_KELVIN = 290.0
RS = 50.0


class AnalysisError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    """A corner of the LNA specification table: transistor section, temperature in C, resistor and capacitor sections."""

    process: str
    temp: float
    res: str
    cap: str


def load_corners(path=LIMITS):
    """The corners of the LNA specification table, where a passive corner left out is typical."""
    entries = tomllib.loads(Path(path).read_text()).get("corner")
    if not entries:
        raise AnalysisError(f"{path} has no [[corner]] entries")
    return {entry["name"]: Corner(entry["process"], entry["temp"], entry.get("res", "typ"), entry.get("cap", "typ")) for entry in entries}


CORNERS = load_corners()

# Mixed sections of the kit's MOS library, taken for the headroom only. The resistors are at their high corner because the
# candidates' ideal bias holds every current, so that corner gives the largest drops.
SECTIONS = {"mos_sf_hot": Corner("sf", 125, "wcs", "typ"), "mos_fs_hot": Corner("fs", 125, "wcs", "typ")}
SECTION_SUPPLY = 1.08


def corner_of(name):
    """A corner of the specification table or a mixed section by its name."""
    found = CORNERS.get(name) or SECTIONS.get(name)
    if found is None:
        raise AnalysisError(f"no corner or section is named {name}")
    return found

# Operating-point names of the kit's PSP model, intrinsic and overlap capacitances apart
PROBES = ("gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cgb", "cjd", "cjs", "sid", "vdss", "vth")


def models():
    """The kit's ngspice folder."""
    return spice.kit_folder(KIT.process)


@dataclasses.dataclass(frozen=True)
class Device:
    """A bias point of one kit MOS: width of a finger, length and fingers in um, drain current in A."""

    kind: str
    w: float
    l: float
    fingers: int
    current: float

    @property
    def model(self):
        return KIT.devices[self.kind]


def ngspice(deck, folder, names=()):
    """Run a deck with the kit's .spiceinit in folder; returns the output and the named figures."""
    (folder / ".spiceinit").write_text((models() / ".spiceinit").read_text())
    (folder / "run.sp").write_text(deck)
    return spice.run("run.sp", folder, names, timeout=300, environment={"PDK": KIT.process})


def device_deck(device, corner, gate, drain, source, vdd):
    process, temp = corner_of(corner).process, corner_of(corner).temp
    body = vdd if device.kind == "pmos" else 0.0
    return "\n".join([
        f"{device.model} at {corner}",
        f".lib {models() / 'models' / 'cornerMOSlv.lib'} mos_{process}",
        f"XD d g s b {device.model} w={device.w * device.fingers}u l={device.l}u ng={device.fingers}",
        f"VG g 0 {gate}", f"VD d 0 {drain}", f"VS s 0 {source}", f"VB b 0 {body}", f".temp {temp}",
    ])


def drain_current(device, corner, gate, drain, folder, vdd=1.2):
    """The drain current of an NMOS with its source at VSS and its gate and drain held at the given voltages."""
    deck = device_deck(device, corner, gate, drain, 0.0, vdd) + "\n.control\nop\nprint i(vd)\n.endc\n.end\n"
    return -ngspice(deck, folder, ["i(vd)"]).figures["i(vd)"]


def operating_point(device, corner, drain, source, vdd, folder, role=None):
    """The small-signal values of a device at its drain current, with its drain and source held at the given voltages."""
    sign = -1.0 if device.kind == "pmos" else 1.0

    # Find the gate voltage of the current from a sweep
    deck = device_deck(device, corner, source, drain, source, vdd)
    sweep = deck + "\n.control\n" + f"dc vg {min(source, source + sign * 1.2):.4f} {max(source, source + sign * 1.2):.4f} 0.002\n" \
        + "wrdata sweep.txt i(vd)\n.endc\n.end\n"
    ngspice(sweep, folder)
    table = numpy.loadtxt(folder / "sweep.txt")
    gates, currents = table[:, 0], -sign * table[:, 1]
    order = numpy.argsort(currents)
    if not currents.max() > device.current > max(currents.min(), 0):
        name = role.upper() if role else f"{device.kind} of {device.fingers} x {device.w:g}/{device.l:g} um"
        raise AnalysisError(f"{name} does not reach {device.current * 1e3:.3f} mA at {corner}")
    gate = float(numpy.interp(device.current, currents[order], gates[order]))

    # Take the operating point at that gate voltage
    prefix = "@n.xd.n" + device.model
    point = device_deck(device, corner, gate, drain, source, vdd) + "\n.control\nop\n" \
        + "\n".join(f"print {prefix}[{name}]" for name in PROBES) + "\nprint i(vd)\n.endc\n.end\n"
    found = ngspice(point, folder, [f"{prefix}[{name}]" for name in PROBES] + ["i(vd)"]).figures
    result = {name: found[f"{prefix}[{name}]"] for name in PROBES}
    result.update(gate=gate, current=-sign * found["i(vd)"], vgs=abs(gate - source), vds=abs(drain - source))
    return result


def coefficients(device, corner, point, folder, vdd=1.2, span=0.06):
    """The first- and third-order coefficients of the current that a device draws into its drain in its gate voltage about its operating point, in A/V and A/V^3."""
    source = vdd if device.kind == "pmos" else 0.0
    drain = source - point["vds"] if device.kind == "pmos" else point["vds"]
    gate = point["gate"]
    deck = device_deck(device, corner, gate, drain, source, vdd) + "\n.control\n" \
        + f"dc vg {gate - span:.5f} {gate + span:.5f} 0.001\nwrdata coefficients.txt i(vd)\n.endc\n.end\n"
    ngspice(deck, folder)
    table = numpy.loadtxt(folder / "coefficients.txt")
    fit = numpy.polynomial.polynomial.polyfit(table[:, 0] - gate, -table[:, 1], 5)
    return fit[1], fit[3]


@dataclasses.dataclass(frozen=True)
class Design:
    """One sizing of the LNA core, resistances in ohm at typical, capacitances in F, currents in A."""

    name: str
    m1: Device
    m2: Device
    m3: Device
    m4: Device
    rb: float
    r1: float
    r2: float
    c2: float = 10e-12
    c3: float = 2e-12
    gate_resistor: float = 10e3
    m3_gate_resistor: float = None
    load: float = 50e-15
    pads: float = 100e-15
    mp: Device = None
    cp: float = 10e-12
    sink: Device = None
    vdd: float = 1.2
    vb4: float = 0.95
    bias: "Bias" = None
    allowance: "Allowance" = None
    cancel_off: bool = False
    plates: tuple = ()


@dataclasses.dataclass(frozen=True)
class Bias:
    """The drawn reference and the mirror ratios that carry its current to each device, resistances in ohm at typical."""

    reference: Device
    rref: float
    current: float
    branches: float
    cascode: Device
    rsum: float
    mp_sink: Device = None
    mp_cascode_ratio: float = 0.0
    mp_replica: Device = None


# Nodes of the nodal matrix that the allowance names, each common-source gate's plate side and gate side, and the node
# that holds each coupling capacitor's bottom plate. lna/schematics.py puts the bottom plates of C2 and CP on the gates of
# M2 and MP, and C3's on D.
ALLOWANCE_NODES = {"in": "in", "d": "d", "g3": "g3 plate", "sum": "sum", "out": "out"}
GATES = {"m2": ("g2 plate", "g2"), "mp": ("gp plate", "gp"), "m3": ("g3 plate", "g3")}
BOTTOM_PLATES = {"c2": "g2 plate", "cp": "gp plate", "c3": "d"}
ALLOWANCE_KEYS = ("node_capacitance", "nodes", "gate_capacitance", "gates", "gate_resistance", "plates")

# Side of the square MIM unit of a candidate's coupling capacitor in um
MIM_UNIT = 27.0


@dataclasses.dataclass(frozen=True)
class Allowance:
    """Wiring of a compact layout, capacitances to VSS in F at nodes and at common-source gates, ohms in series with gates, and plates."""

    node_capacitance: float
    nodes: tuple
    gate_capacitance: float
    gates: tuple
    gate_resistance: tuple
    plates: tuple

    def resistance(self, role):
        return dict(self.gate_resistance).get(role, 0.0)


def load_allowance(path=PARAMS, changes=None):
    """The allowance table of params.toml with a design's own changes to it, where gate_resistance changes merge by role."""
    entry = tomllib.loads(Path(path).read_text()).get("allowance")
    if entry is None:
        raise AnalysisError(f"{path} has no [allowance] table")
    missing = [key for key in ALLOWANCE_KEYS if key not in entry]
    if missing:
        raise AnalysisError(f"the [allowance] table of {path} has no {', '.join(missing)}")
    entry = dict(entry)
    for key, value in (changes or {}).items():
        if key not in ALLOWANCE_KEYS:
            raise AnalysisError(f"a design changes {key}, which the [allowance] table does not hold")
        entry[key] = {**entry[key], **value} if key == "gate_resistance" else value

    # Check every name and value
    for key in ("node_capacitance", "gate_capacitance"):
        if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)) or not 0 <= entry[key] < 1e-9:
            raise AnalysisError(f"allowance {key} = {entry[key]!r} is no capacitance in F")
    nodes = tuple(str(node).lower() for node in entry["nodes"])
    for names, known, what in ((nodes, ALLOWANCE_NODES, "nodes"), (entry["gates"], GATES, "gates"), (entry["gate_resistance"], GATES, "gate_resistance"),
                               (entry["plates"], BOTTOM_PLATES, "plates")):
        unknown = [name for name in names if name not in known]
        if unknown:
            raise AnalysisError(f"allowance {what} names {', '.join(map(str, unknown))}, which the analysis does not know")
    for role, ohms in entry["gate_resistance"].items():
        if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or ohms < 0:
            raise AnalysisError(f"allowance gate_resistance of {role} = {ohms!r} is no resistance in ohm")
    return Allowance(float(entry["node_capacitance"]), nodes, float(entry["gate_capacitance"]), tuple(entry["gates"]),
                     tuple(sorted((role, float(ohms)) for role, ohms in entry["gate_resistance"].items())), tuple(entry["plates"]))


def plate_capacitance(value, side=MIM_UNIT):
    """The Metal5 bottom plate's capacitance to the substrate of a MIM capacitor of value F made of square units of side um."""
    unit = sg13g2.CAPACITOR_AREA * side ** 2 + sg13g2.CAPACITOR_PERIMETER * 4 * side
    return value / unit * unit_plate(side)


@functools.cache
def unit_plate(side):
    """The capacitance in F of the bottom plate that the capacitor generator draws under one square unit of side um."""
    return allowance.plate_capacitance(KIT, {"w": side, "l": side, "units": [1]})


def drawn_plates(cells):
    """The bottom plate of each coupling capacitor of lna/params.toml as drawn, in F, as the allowance netlist takes it."""
    found = []
    for role in BOTTOM_PLATES:
        values = {key: value for key, value in cells[role].items() if key != "primitive"}
        found.append((role, values["units"][0] * allowance.plate_capacitance(KIT, values)))
    return tuple(found)


def bottom_plate(design, role):
    """A coupling capacitor's bottom plate in F, the drawn one where the design is drawn."""
    drawn = dict(design.plates)
    if role in drawn:
        return drawn[role]
    values = {"c2": design.c2, "c3": design.c3, "cp": design.cp if design.mp else 0.0}
    return plate_capacitance(values[role])


def passive_scale(corner):
    sheet, temp = sg13g2.RESISTOR_SHEET[corner_of(corner).res], corner_of(corner).temp
    return sheet / sg13g2.RESISTOR_SHEET["typ"] * (1 + sg13g2.RESISTOR_TC1 * (temp - 27))


def bias(design, corner, folder):
    """The DC node voltages and the operating point of every device at a corner."""
    scale = passive_scale(corner)
    rb, r1, r2 = design.rb * scale, design.r1 * scale, design.r2 * scale
    vin = design.m1.current * rb if design.sink is None else 0.3
    vd = design.vdd - design.m1.current * r1
    sum_current = design.m2.current + design.m3.current - (design.mp.current if design.mp else 0.0)
    if abs(design.m4.current - sum_current) > 0.01 * sum_current:
        raise AnalysisError(f"{design.name}: M4 is given {design.m4.current * 1e3:.3f} mA, but M2 and M3 less MP leave it {sum_current * 1e3:.3f} mA")
    vout = design.vdd - sum_current * r2
    points = {"m1": operating_point(design.m1, corner, vd, vin, design.vdd, folder, "m1")}

    # Settle the summing node under M4 by a few passes, since M4's gate-source voltage depends on it
    vsum = 0.3
    for _ in range(4):
        points["m4"] = operating_point(design.m4, corner, vout, vsum, design.vdd, folder, "m4")
        vsum = design.vb4 - points["m4"]["vgs"]
    points["m2"] = operating_point(design.m2, corner, vsum, 0.0, design.vdd, folder, "m2")
    points["m3"] = operating_point(design.m3, corner, vsum, 0.0, design.vdd, folder, "m3")
    if design.mp:
        points["mp"] = operating_point(design.mp, corner, vsum, design.vdd, design.vdd, folder, "mp")
    if design.sink:
        points["sink"] = operating_point(design.sink, corner, vin, 0.0, design.vdd, folder)
    nodes = {"in": vin, "d": vd, "sum": vsum, "out": vout}
    return nodes, points, {"rb": rb, "r1": r1, "r2": r2}


def small_signal(design, points, resistors, frequency, temp):
    """The node admittance matrix at a frequency, the noise current sources as (name, node a, node b, A^2/Hz), and the node index."""
    allowance = design.allowance
    roles = ("m2", "m3", "mp") if design.mp else ("m2", "m3")

    # Split a gate into its plate side and its gate side only where the allowance puts wiring resistance between them
    alias = {GATES[role][0]: GATES[role][1] for role in roles if not (allowance and allowance.resistance(role) > 0)}
    names = ["in", "d", "sum", "out"] + [name for role in roles for name in GATES[role] if name not in alias]
    index = {node: position for position, node in enumerate(names)}
    index.update({plate: index[gate] for plate, gate in alias.items()})
    matrix = numpy.zeros((len(names), len(names)), dtype=complex)
    omega = 2 * math.pi * frequency
    kelvin = temp + KELVIN

    def admit(a, b, y):
        for here, there in ((a, b), (b, a)):
            if here is not None:
                matrix[index[here], index[here]] += y
                if there is not None:
                    matrix[index[here], index[there]] -= y

    def transconductance(out, into, control_plus, control_minus, g):
        """Current g*(v+ - v-) leaving node out and entering node into."""
        for node, sign in ((out, 1), (into, -1)):
            if node is None:
                continue
            if control_plus is not None:
                matrix[index[node], index[control_plus]] += sign * g
            if control_minus is not None:
                matrix[index[node], index[control_minus]] -= sign * g

    def mos(point, drain, gate, source):
        cgs, cgd = point["cgs"] + point["cgsol"], point["cgd"] + point["cgdol"]
        transconductance(drain, source, gate, source, point["gm"])
        transconductance(drain, source, None, source, point["gmb"])
        admit(drain, source, point["gds"])
        admit(gate, source, 1j * omega * cgs)
        admit(gate, drain, 1j * omega * cgd)
        admit(gate, None, 1j * omega * point["cgb"])
        admit(drain, None, 1j * omega * point["cjd"])
        admit(source, None, 1j * omega * point["cjs"])

    noise = []

    def resistor(a, b, ohms, name, kelvin_of=kelvin):
        admit(a, b, 1 / ohms)
        noise.append((name, a, b, 4 * BOLTZMANN * kelvin_of / ohms))

    # Source, input path and common-gate stage
    resistor("in", None, RS, "source", SOURCE_KELVIN)
    admit("in", None, 1j * omega * design.pads)
    if design.sink is None:
        resistor("in", None, resistors["rb"], "RB")
    else:
        mos(points["sink"], "in", None, None)
        noise.append(("sink", "in", None, points["sink"]["sid"]))
    mos(points["m1"], "d", None, "in")
    noise.append(("M1", "d", "in", points["m1"]["sid"]))
    resistor("d", None, resistors["r1"], "R1")

    # Common-source and inverting paths into the summing node, each bias resistor on its capacitor's plate
    admit("in", "g2 plate", 1j * omega * design.c2)
    resistor("g2 plate", None, design.gate_resistor, "gate resistors")
    mos(points["m2"], "sum", "g2", None)
    noise.append(("M2", "sum", None, points["m2"]["sid"]))
    admit("d", "g3 plate", 1j * omega * design.c3)
    if design.cancel_off:
        admit("g3", None, 1j * omega * 1e-9)
    resistor("g3 plate", None, design.m3_gate_resistor or design.gate_resistor, "gate resistors")
    mos(points["m3"], "sum", "g3", None)
    noise.append(("M3", "sum", None, points["m3"]["sid"]))
    if design.mp:
        admit("in", "gp plate", 1j * omega * design.cp)
        resistor("gp plate", None, design.gate_resistor, "gate resistors")
        mos(points["mp"], "sum", "gp", None)
        noise.append(("MP", "sum", None, points["mp"]["sid"]))

    # Cascode and load
    mos(points["m4"], "out", None, "sum")
    noise.append(("M4", "out", "sum", points["m4"]["sid"]))
    resistor("out", None, resistors["r2"], "R2")
    admit("out", None, 1j * omega * design.load)

    # Add the allowance's wiring and each coupling capacitor's bottom plate
    if allowance:
        for node in allowance.nodes:
            admit(ALLOWANCE_NODES[node], None, 1j * omega * allowance.node_capacitance)
        for role in allowance.gates:
            if role in roles:
                admit(GATES[role][0], None, 1j * omega * allowance.gate_capacitance)
        for role in roles:
            if allowance.resistance(role) > 0:
                resistor(GATES[role][0], GATES[role][1], allowance.resistance(role), "gate wiring")
        for plate in allowance.plates:
            admit(BOTTOM_PLATES[plate], None, 1j * omega * bottom_plate(design, plate))
    return matrix, noise, index


def response(design, points, resistors, frequency, temp):
    """Gain IN to OUT, input impedance and noise factor with the share of each noise source."""
    matrix, noise, index = small_signal(design, points, resistors, frequency, temp)

    # Drive the input node with one ampere of the Norton source; the source resistor is already in the matrix
    drive = numpy.zeros(matrix.shape[0], dtype=complex)
    drive[index["in"]] = 1.0
    volts = numpy.linalg.solve(matrix, drive)
    zin_total = volts[index["in"]]
    gain = volts[index["out"]] / volts[index["in"]]
    zin = 1 / (1 / zin_total - 1 / RS)
    s11 = (zin - RS) / (zin + RS)

    # Add up the output noise of each source through the transfer impedances
    inverse = numpy.linalg.inv(matrix)
    shares = {}
    for name, a, b, density in noise:
        transfer = (inverse[index["out"], index[a]] if a else 0) - (inverse[index["out"], index[b]] if b else 0)
        shares[name] = shares.get(name, 0.0) + density * abs(transfer) ** 2
    total = sum(shares.values())
    factor = total / shares["source"]

    # Take the available gain from the Thevenin source that OUT presents, one ampere of Norton drive being RS volts
    zout = inverse[index["out"], index["out"]]
    available = abs(volts[index["out"]]) ** 2 / (4 * zout.real) / (RS ** 2 / (4 * RS))
    return {"gain_db": 20 * math.log10(abs(gain)), "s11_db": 20 * math.log10(abs(s11)), "nf_db": 10 * math.log10(factor),
            "gates": {name: abs(volts[index[name]] / volts[index["in"]]) for name in ("g2", "g3", "gp") if name in index}, "input": abs(volts[index["in"]] / RS),
            "factor": factor, "zout": zout, "available_gain": available, "zin": zin, "cin_ff": 1e15 * (1 / zin).imag / (2 * math.pi * frequency), "shares": {name: value / shares["source"] for name, value in shares.items() if name != "source"}}


def scaled(design, factor, vdd, pmos=None):
    """The design with every NMOS current multiplied by factor, MP's by pmos (factor if not given), M4 carrying what is left, and the supply at vdd."""
    pmos = factor if pmos is None else pmos
    devices = {key: dataclasses.replace(getattr(design, key), current=getattr(design, key).current * factor)
               for key in ("m1", "m2", "m3", "sink") if getattr(design, key)}
    if design.mp:
        devices["mp"] = dataclasses.replace(design.mp, current=design.mp.current * pmos)
    left = devices["m2"].current + devices["m3"].current - (devices["mp"].current if design.mp else 0.0)
    return dataclasses.replace(design, vdd=vdd, m4=dataclasses.replace(design.m4, current=left), **devices)


def headroom(points):
    return {name: 1e3 * (point["vds"] - point["vdss"]) for name, point in points.items() if name != "sink"}


def stressed_headroom(design, corner, folder, factor, vdd, pmos=None):
    """The headroom with the currents and supply of a budget case; a case with no operating point says so."""
    try:
        return headroom(bias(scaled(design, factor, vdd, pmos), corner, folder)[1])
    except AnalysisError as error:
        return str(error)


# NMOS and PMOS currents scaled apart, one up and the other down by this fraction, in both orders
SPLIT = 0.15


def worst_case(cases):
    """The budget case with the least headroom as (name, headrooms); a case without an operating point is the worst."""
    def key(name):
        found = cases[name]
        return -math.inf if isinstance(found, str) else min(found.values())
    if not cases:
        raise AnalysisError("no budget case to pick the worst of")
    name = min(cases, key=key)
    return name, cases[name]


def split_headroom(design, corner, folder, factor, vdd):
    """The worse headroom of the two orders of NMOS and PMOS currents scaled apart by SPLIT about factor."""
    return worst_case({
        f"NMOS +{SPLIT:.0%}": stressed_headroom(design, corner, folder, factor * (1 + SPLIT), vdd, factor * (1 - SPLIT)),
        f"NMOS -{SPLIT:.0%}": stressed_headroom(design, corner, folder, factor * (1 - SPLIT), vdd, factor * (1 + SPLIT)),
    })


def library_sections(path=None):
    """The section names of the kit's MOS corner library."""
    path = path or models() / "models" / "cornerMOSlv.lib"
    if not Path(path).is_file():
        raise AnalysisError(f"{path} is missing")
    return {name.lower() for name in re.findall(r"^\s*\.lib\s+(\S+)", Path(path).read_text(), re.MULTILINE | re.IGNORECASE)}


def section_headroom(design, folder, library=None):
    """The headroom in the kit's mixed sections at 125 C and SECTION_SUPPLY, at the design's currents and scaled apart."""
    sections = library_sections(library)
    missing = [f"mos_{section.process}" for section in SECTIONS.values() if f"mos_{section.process}" not in sections]
    if missing:
        raise AnalysisError(f"the kit's cornerMOSlv.lib has no section {', '.join(missing)}")
    found = {}
    for name in SECTIONS:
        moved = at_corner(design, name, folder)
        found[name] = {"given": stressed_headroom(moved, name, folder, 1.0, SECTION_SUPPLY), "apart": split_headroom(moved, name, folder, 1.0, SECTION_SUPPLY)}
    return found


def reference_current(bias, corner, folder):
    """The current at which the reference's gate-source voltage equals its drop across RREF at a corner."""
    rref = bias.rref * passive_scale(corner)
    current = bias.current

    # Take each settled current in full. The loop gain 1/(gm RREF) lies between 0 and 1, so a half
    # step only slows the approach, and it left the current at fast_hot unsettled after 12 passes.
    for _ in range(12):
        point = operating_point(dataclasses.replace(bias.reference, current=current), corner, 1.0, 0.0, 1.2, folder)
        settled = point["vgs"] / rref
        if abs(settled - current) < 1e-4 * current:
            return settled
        current = settled
    raise AnalysisError(f"the reference current did not settle at {corner}, last {current * 1e6:.2f} uA")


def at_corner(design, corner, folder):
    """The design with the currents and cascode bias that its drawn bias gives at a corner."""
    if design.bias is None:
        return design
    current = reference_current(design.bias, corner, folder)
    moved = scaled(design, current / design.bias.current, design.vdd)
    branch = design.bias.cascode.current * current / design.bias.current
    rsum = design.bias.rsum * passive_scale(corner)

    # Settle VB4, the diode's gate-source voltage above the drop across RSUM
    vb4 = branch * rsum + 0.5
    for _ in range(4):
        cascode = operating_point(dataclasses.replace(design.bias.cascode, current=branch), corner, vb4, branch * rsum, design.vdd, folder)
        vb4 = branch * rsum + cascode["vgs"]
    if design.bias.mp_sink is None:
        return dataclasses.replace(moved, vb4=vb4)

    # Take MP's current from its sink, at ref_n1's gate voltage and with its drain on the copy of the summing node
    sink = drain_current(design.bias.mp_sink, corner, current * design.bias.rref * passive_scale(corner), branch * rsum, folder)
    ratio = moved.mp.w * moved.mp.fingers / (design.bias.mp_replica.w * design.bias.mp_replica.fingers)
    mp = dataclasses.replace(moved.mp, current=(sink - design.bias.mp_cascode_ratio * current) * ratio)
    m4 = dataclasses.replace(moved.m4, current=moved.m2.current + moved.m3.current - mp.current)
    return dataclasses.replace(moved, vb4=vb4, mp=mp, m4=m4)


# Available power per tone of the two-tone bench's upper level, over whose swing the output stage is fitted
TWO_TONE_DBM = -40.0


def output_coefficients(design, points, resistors, corner, folder, span):
    """The first- and third-order coefficients of OUT's voltage in a current drawn from the summing node, in V/A and V/A^3.
    M2, M3 and MP sit at their bias gate voltages, so that a summing node pulled down by M4 takes their current with it."""
    section = corner_of(corner)
    cards = [f"output stage at {corner}", f".lib {models() / 'models' / 'cornerMOSlv.lib'} mos_{section.process}", f"VDD vdd 0 {design.vdd}",
             f"R2 vdd out {resistors['r2']}", f"VB4 vb4 0 {design.vb4}", f"ISIG sum 0 0", f".temp {section.temp}"]
    for name, drain, source in (("m4", "out", "sum"), ("m2", "sum", "0"), ("m3", "sum", "0"), ("mp", "sum", "vdd")):
        device = getattr(design, name)
        if device is None:
            continue
        gate = "vb4" if name == "m4" else f"g{name}"
        body = "vdd" if device.kind == "pmos" else "0"
        cards.append(f"X{name} {drain} {gate} {source} {body} {device.model} w={device.w * device.fingers}u l={device.l}u ng={device.fingers}")
        if name != "m4":
            cards.append(f"V{name} {gate} 0 {points[name]['gate']}")
    cards += [".control", f"dc isig {-span:.6e} {span:.6e} {span / 100:.6e}", "wrdata output.txt v(out)", ".endc", ".end", ""]
    ngspice("\n".join(cards), folder)
    table = numpy.loadtxt(folder / "output.txt")
    fit = numpy.polynomial.polynomial.polyfit(table[:, 0], table[:, 1], 5)
    return fit[1], fit[3]


def iip3(design, points, resistors, response_1ghz, corner, folder):
    """IIP3 in dBm of available power per tone: that of M2, MP and M3 at their gate swings, that of the output stage, and the two
    combined by the cascade formula."""
    first = third = 0.0
    for name, gate in (("m2", "g2"), ("m3", "g3"), ("mp", "gp")):
        if getattr(design, name) is None:
            continue
        a1, a3 = coefficients(getattr(design, name), corner, points[name], folder, design.vdd)
        swing = response_1ghz["gates"][gate]
        first += a1 * swing
        third += a3 * swing ** 3
    if third == 0:
        raise AnalysisError(f"M2, MP and M3 give no third-order current at {corner}")

    # Fit the output stage over the peak current of two tones at the bench's upper level
    source_volts = math.sqrt(8 * RS * 1e-3 * 10 ** (TWO_TONE_DBM / 10))
    span = 2 * source_volts * response_1ghz["input"] * first
    b1, b3 = output_coefficients(design, points, resistors, corner, folder, span)
    if b3 == 0:
        raise AnalysisError(f"the output stage gives no third-order voltage at {corner}")

    # Refer both intercepts to IN and add them as the cascade formula does, worst phase taken
    devices = math.sqrt(4 / 3 * abs(first / third))
    output = math.sqrt(4 / 3 * abs(b1 / b3)) / first
    combined = 1 / math.sqrt(1 / devices ** 2 + 1 / output ** 2)

    # Refer each intercept at IN back to the source's EMF, which one ampere of Norton drive sets to RS volts
    def dbm(at_input):
        return 10 * math.log10((at_input / response_1ghz["input"]) ** 2 / (8 * RS) / 1e-3)
    return {"iip3_dbm": dbm(combined), "iip3_devices_dbm": dbm(devices), "iip3_output_dbm": dbm(output)}


BUFFER_NETLIST = ROOT / "build" / "lna" / "spice" / "lna_buffer.spice"


def buffer_noise_factor(resistance, corner, folder, netlist=BUFFER_NETLIST):
    """The noise factor of lna_buffer at 1 GHz from a source resistance at 290 K into a noiseless 50 ohm load."""
    if not Path(netlist).is_file():
        raise AnalysisError(f"{netlist} is missing; run make lna")
    at, library = corner_of(corner), models() / "models"
    deck = "\n".join([
        f"lna_buffer from {resistance:.1f} ohm at {corner}",
        f".lib {library / 'cornerMOSlv.lib'} mos_{at.process}", f".lib {library / 'cornerRES.lib'} res_{at.res}",
        f".lib {library / 'cornerCAP.lib'} cap_{at.cap}", f".include {netlist}", f".temp {at.temp}",
        "VS src 0 dc 0 ac 1", f"RS src in {resistance} dtemp={SOURCE_KELVIN - KELVIN - at.temp}", "XBUF in out vddb 0 lna_buffer",
        "VDDB vddb 0 1.2", "COUT out port 1u", "RL port 0 50 noisy=0",
        ".control", "noise v(port) vs lin 3 0.9g 1.1g", "setplot noise1",
        f"let buffer_factor = inoise_spectrum[1]^2/(4*{BOLTZMANN}*{SOURCE_KELVIN}*{resistance})", "print buffer_factor", ".endc", ".end",
    ])
    return ngspice(deck + "\n", folder, ["buffer_factor"]).figures["buffer_factor"]


# Frequencies of the band from 0.3 to 2.4 GHz at which gain and S11 are taken, and of the stretch row
BAND = tuple(float(frequency) for frequency in numpy.geomspace(0.3e9, 2.4e9, 10))
STRETCH = 4e9


def evaluate(design, corner, folder, stress=True):
    """Every figure of a design at a corner; without stress, the budget cases of the headroom are left out."""
    design = at_corner(design, corner, folder)
    nodes, points, resistors = bias(design, corner, folder)
    temp = corner_of(corner).temp
    at = {frequency: response(design, points, resistors, frequency, temp) for frequency in (*BAND, 1e9, STRETCH)}
    current = design.m1.current + design.m2.current + design.m3.current
    if design.bias:
        current += design.bias.branches * reference_current(design.bias, corner, folder)

    # Add the buffer by Friis, from the LNA's available gain into the resistance that OUT presents without the buffer
    bare = response(dataclasses.replace(design, load=0.0), points, resistors, 1e9, temp)
    buffer = buffer_noise_factor(bare["zout"].real, corner, folder)
    result = {
        "gain_db": min(at[f]["gain_db"] for f in BAND), "gain_24_db": at[2.4e9]["gain_db"],
        "s11_db": max(at[f]["s11_db"] for f in BAND), "s11_4g_db": at[STRETCH]["s11_db"],
        "nf_db": at[1e9]["nf_db"], "factor": at[1e9]["factor"], "shares": at[1e9]["shares"], "current_ma": 1e3 * current,
        "cin_ff": at[2.4e9]["cin_ff"], "headroom_mv": headroom(points), "nodes": nodes,
        "gm_ms": {name: 1e3 * point["gm"] for name, point in points.items()},
        "nf_chain_db": 10 * math.log10(at[1e9]["factor"] + (buffer - 1) / bare["available_gain"]),
        "buffer_nf_db": 10 * math.log10(buffer), "available_gain_db": 10 * math.log10(bare["available_gain"]),
        "nf_cancel_off_db": response(dataclasses.replace(design, cancel_off=True), points, resistors, 1e9, temp)["nf_db"],
        **iip3(design, points, resistors, at[1e9], corner, folder),
    }
    if stress:
        result.update({
            "headroom_high_mv": stressed_headroom(design, corner, folder, 1.25, design.vdd),
            "headroom_low_supply_mv": stressed_headroom(design, corner, folder, 1.0, 1.08),
            "headroom_apart_mv": split_headroom(design, corner, folder, 1.0, design.vdd),
            "headroom_high_apart_mv": split_headroom(design, corner, folder, 1.25, design.vdd),
        })
    return result


def load_designs(path=PARAMS):
    """The candidate sizings of the study, from the analysis table of params.toml."""
    text = tomllib.loads(Path(path).read_text())
    designs = []
    for name, entry in text.get("analysis", {}).items():
        given = dict(entry)
        for key in ("m1", "m2", "m3", "m4", "mp", "sink"):
            if key in given:
                given[key] = Device(**given[key])

        # Take the allowance from its table, with the design's own changes to it
        allowance = given.pop("allowance", False)
        if allowance is not False:
            given["allowance"] = load_allowance(path, None if allowance is True else allowance)
        designs.append(Design(name=name, **given))
    if not designs:
        raise AnalysisError(f"{path} has no [analysis] designs")
    return designs


def resistance(entry):
    """The typical resistance of a Hebrix rppd array's first group."""
    unit = network.unit_resistance(KIT.name, KIT.devices["resistor"], entry["w"], entry["l"])
    count = entry["units"][0]
    return unit * count if entry.get("wiring", "series") == "series" else unit / count


def capacitance(entry):
    """The typical capacitance of a Hebrix cap_cmim array's first group."""
    return entry["units"][0] * (sg13g2.CAPACITOR_AREA * entry["w"] * entry["l"] + sg13g2.CAPACITOR_PERIMETER * 2 * (entry["w"] + entry["l"]))


def buffer_load(cells, folder, corner="typical", vdd=1.2):
    """The input capacitance of lna_buffer's follower into 50 ohm, with its sink's current from the replica and RSINK."""
    def device(role, current):
        entry = cells[role]
        return Device(entry["kind"], entry["w"], entry["l"], entry["fingers"], current)

    # Settle the replica's current, which RSINK sets from the buffer supply
    rsink = resistance(cells["rsink"]) * passive_scale(corner)
    current = 100e-6
    for _ in range(8):
        replica = operating_point(device("sink_replica", current), corner, vdd - current * rsink, 0.0, vdd, folder)
        current = 0.5 * (current + (vdd - replica["vgs"]) / rsink)
    sink = current * cells["sink"]["fingers"] * cells["sink"]["w"] / (cells["sink_replica"]["fingers"] * cells["sink_replica"]["w"])

    # Take the follower at that current with its gate at the divider's voltage
    gate = vdd * resistance(cells["rbottom"]) / (resistance(cells["rtop"]) + resistance(cells["rbottom"]))
    source = gate - 0.5
    for _ in range(4):
        follower = operating_point(device("follower", sink), corner, vdd, source, vdd, folder)
        source = gate - follower["vgs"]
    load = 1 / (1 / 50.0 + operating_point(device("sink", sink), corner, source, 0.0, vdd, folder)["gds"])
    gain = follower["gm"] * load / (1 + (follower["gm"] + follower["gmb"] + follower["gds"]) * load)
    return follower["cgd"] + follower["cgdol"] + follower["cgb"] + (follower["cgs"] + follower["cgsol"]) * (1 - gain)


def drawn_design(path=PARAMS):
    """The LNA as lna/params.toml draws it with the wiring allowance, each current set by the reference and the mirror ratios at typical."""
    text = tomllib.loads(Path(path).read_text())
    cells, buffer = text.get("lna"), text.get("lna_buffer")
    if not cells or not buffer:
        raise AnalysisError(f"{path} has no [lna] or [lna_buffer] table")

    def device(role, current=0.0):
        entry = cells[role]
        return Device(entry["kind"], entry["w"], entry["l"], entry["fingers"], current)

    def width(role):
        return cells[role]["w"] * cells[role]["fingers"]

    def ratio_of(role, unit_role):
        if (cells[role]["w"], cells[role]["l"]) != (cells[unit_role]["w"], cells[unit_role]["l"]):
            raise AnalysisError(f"{role} differs from {unit_role} in finger width or length, so its ratio is not a finger count")
        return width(role) / width(unit_role)

    # Carry the reference current through each mirror output into its replica
    outputs = ("p_vb1", "p_vb2", "p_vb3", "p_vb4", "p_vbp")
    ratio = {role: ratio_of(role, "ref_p2") for role in ("ref_p1", *outputs)}
    rref = resistance(cells["rref"])
    with tempfile.TemporaryDirectory() as scratch:
        reference = Bias(device("ref_n1"), rref, 1e-6 * 50, 0.0, device("m4_bias"), 0.0)
        current = reference_current(reference, "typical", Path(scratch))
        load = buffer_load(buffer, Path(scratch))
    branch = {role: current * ratio[role] for role in outputs}
    i1 = branch["p_vb1"] * width("m1") / width("m1_replica")
    i2 = branch["p_vb2"] * width("m2") / width("m2_replica")
    i3 = branch["p_vb3"] * width("m3") / width("m3_replica")

    # Take MP's replica current as the sink's current less the cascode's from p_vbp
    if resistance(cells["rgp"]) != resistance(cells["rg2"]):
        raise AnalysisError("RGP and RG2 differ, and the analysis takes one gate resistor for both")
    # Refuse sinks that are no finger multiple of ref_n1
    ratio_of("n_vbp", "ref_n1")
    follower = current * ratio_of("vbp_sink", "ref_n1")
    bias = Bias(device("ref_n1"), rref, current, 0.0, device("m4_bias", branch["p_vb4"]), resistance(cells["rsum"]),
                device("n_vbp"), ratio["p_vbp"], device("mp_replica"))
    with tempfile.TemporaryDirectory() as scratch:
        sink = drain_current(bias.mp_sink, "typical", current * rref, branch["p_vb4"] * bias.rsum, Path(scratch))
    ip = (sink - branch["p_vbp"]) * width("mp") / width("mp_replica")
    branches = 1.0 + ratio["ref_p1"] + (sum(branch.values()) - branch["p_vbp"] + sink + follower) / current
    bias = dataclasses.replace(bias, branches=branches)
    return Design(name="lna", m1=device("m1", i1), m2=device("m2", i2), m3=device("m3", i3), m4=device("m4", i2 + i3 - ip),
                  mp=device("mp", ip), rb=resistance(cells["rb"]), r1=resistance(cells["r1"]), r2=resistance(cells["r2"]),
                  c2=capacitance(cells["c2"]), c3=capacitance(cells["c3"]), cp=capacitance(cells["cp"]),
                  gate_resistor=resistance(cells["rg2"]), m3_gate_resistor=resistance(cells["rg3"]), load=load, bias=bias, allowance=load_allowance(path),
                  plates=drawn_plates(cells))


def halved(design):
    """The drawn design with the fingers of M2 and MP halved and their replicas left alone, so that their currents halve too."""
    def half(device):
        return dataclasses.replace(device, fingers=device.fingers // 2, current=device.current * (device.fingers // 2) / device.fingers)
    m2, mp = half(design.m2), half(design.mp) if design.mp else None
    m4 = dataclasses.replace(design.m4, current=m2.current + design.m3.current - (mp.current if mp else 0.0))
    return dataclasses.replace(design, name=f"{design.name}_halved_cs", m2=m2, mp=mp, m4=m4)


SHARES = ("RB", "M1", "R1", "M2", "MP", "M3", "M4", "R2", "gate wiring", "gate resistors")

DOCUMENT_HEAD = """LNA hand analysis
=================

This file is generated by ``python lna/analysis.py --write`` from the designs in ``lna/params.toml``. Change those and run it again rather than editing the tables here. The figures in the text are those of the tables, unless a sentence names another run, such as the LNA on the schematic note, whose table names the signoff run that made it.

How the analysis works
----------------------

For each device of a design and each of the seven corners of the LNA specification table, the analysis runs ngspice on the kit's model at the device's drain current, with its drain and source at the node voltages of the design. It takes gm, gmb, gds, the intrinsic and overlap capacitances, the junction capacitances and the drain noise current from that operating point. The rppd resistors follow the kit's sheet resistance of each resistor corner and its body tempco. The input carries 100 fF of pads and the output 50 fF of buffer input, except in the drawn design.

The candidate sizings hold every current constant with ideal gate biases. The drawn design, ``lna``, takes its sizes from the cells of ``lna/params.toml`` and its currents from its bias law. At each corner the analysis solves the reference current, the gate-source voltage of ref_n1 over RREF, and carries it through the mirror ratios into each replica. It loads OUT with the input capacitance of ``lna_buffer``'s follower at the follower's own operating point.

The small-signal circuit of the core, with MP where a design has it, is then solved as a nodal matrix at ten frequencies from 0.3 to 2.4 GHz and at 4 GHz. The gain is v(OUT)/v(IN), the least over the band, and S11 is the largest over the band, taken from the input impedance against 50 ohm. The noise factor at 1 GHz is the total output noise over the output noise of the source resistor at 290 K, with every other source at the corner temperature. The share of each source is its output noise over that of the source resistor. The input capacitance is the imaginary part of the input admittance at 2.4 GHz over the angular frequency.

The headroom is the drain-source voltage less the saturation voltage of M1 to M4 and MP, and the tables give the least of them with its device. It is taken at the currents given, at 1.25 times every current, with the NMOS currents 15 % up and MP's 15 % down and the other way round, the same about 1.25 times the currents, and at a supply of 1.08 V. For the two orders the tables show the worse and name it. In every case M4 carries the current of M2 and M3 less that of MP, and the analysis refuses a design whose M4 is given anything else. A case in which a device can't carry its current says so in its cell. Below each design a second small table gives the headroom in the kit's mos_sf and mos_fs sections at 125 °C and 1.08 V, with the resistors at their high corner, which gives the largest drops when the currents are held.

IIP3 comes from two parts, combined by the cascade formula with the worse phase. The first is the third-order current of M2, MP and M3, each fitted to the kit model's drain current over 60 mV of gate voltage either side of its bias and weighted by the gate swing that the nodal solution gives it at 1 GHz. The second is the output stage, M4 from VB4 into R2 with M2, M3 and MP at their bias gate voltages, swept over the peak current of two tones at -40 dBm available power each, the upper level of the ``two_tone`` bench. Where OUT swings into M4's headroom, the summing node falls and takes the current of M2 and M3 with it, and this part falls.

The buffer is added by the Friis sum at 1 GHz. The LNA's available gain is taken from the Thevenin source that OUT presents without the buffer, and the buffer's noise figure from an ngspice noise run of ``lna_buffer`` fed from a resistor equal to the real part of that source's impedance at 290 K.

``tests/test_lna_analysis.py`` checks the analysis against transistor-level ngspice decks with the same ideal bias and passives. The first sizing at typical agrees within 0.01 dB of gain, 0.1 dB of S11 at 2.4 GHz and 0.05 dB of noise figure. A second deck holds MP and every element of the allowance, and for ``mp_proposed`` the test requires 0.1 dB of gain and of noise figure at typical and fast_hot. In its run the gain agrees within 0.04 dB, and the deck reads the noise figure 0.08 dB higher at typical and 0.095 dB higher at fast_hot, 4.39 dB there. The difference is the induced gate noise of M2 and MP and its correlation with the drain noise, which the kit's model holds and the analysis leaves out. MP's share of F - 1 is 0.247 in the analysis against 0.286 in the deck at fast_hot. The same file holds the drawn design against the ``sparam`` and ``noise`` benches at typical.

The allowance
-------------

The allowance stands for the wiring that a compact layout adds, the budget of the layout section of the Hebrix architecture note. Its values are the ``[allowance]`` table of ``lna/params.toml``, and a design takes them with ``allowance = true``. A design can change single values, as ``mp_start_15_ohm`` changes the gate resistance, and the analysis refuses a table that lacks a key or names a node, role or capacitor that it does not know.

.. list-table::
   :header-rows: 1

   * - Element
     - Where in the nodal matrix
     - Value
   * - capacitance to VSS
     - D, the summing node, OUT, and g3 on C3's side of M3's series resistance
     - 60 fF each
   * - wiring capacitance to VSS
     - the plate side of the gates of M2 and MP
     - 40 fF each
   * - series resistance
     - from the plate side to the gate of M2, MP and M3
     - 5, 5 and 10 ohm
   * - bottom plate to VSS
     - the plate side of M2's and MP's gates for C2 and CP, and D for C3, as the schematic draws them
     - from the capacitor's value

Each common-source gate is split into two nodes. The coupling capacitor, the bias resistor, the wiring capacitance and the bottom plate sit on the plate side, and the device's gate on the other, with the series resistance between them. Its thermal noise at the corner temperature is the share ``gate wiring`` in the tables.

A candidate's bottom plate follows from its capacitance alone. The analysis divides the capacitance into square MIM units of 27 um, each worth 1.098 pF with the kit's cap_cmim area and perimeter capacitance, and keeps the fractional count. Each unit's plate is the Metal5 that the capacitor generator draws under such a unit, the MIM grown by the kit's 0.6 um enclosure on every side with the tab that reaches its pad, and carries 8.84 fF with the Metal5 area and perimeter capacitance of the kit module. A 4 pF C2 therefore carries 32 fF, and the 9.9 pF C2 of the first topology 80 fF. The drawn design takes the plates of its drawn units instead, the same that the allowance netlist of the schematic adds.

Bias law
--------

The drawn design takes one bias law for every device. Every current is the gate-source voltage of ref_n1 over an rppd resistor, so the currents go as 1/R of the rppd resistors. The drops across RB, R1 and R2, which set IN, D and OUT, then hold over the resistor corners, and with them the headroom of M1 to M4, which is what runs out first at 125 °C. ref_n1 sits near its zero-temperature-coefficient point, so the current moves by under 2 % from -40 to 125 °C. A bias that holds every gm constant raises the currents at 125 °C as the mobility falls, and holding gm1 alone pulls IN up and D down until M1 runs out of headroom. A constant current moves the nodes with the ±10 % of the resistor corners instead. The gate-source voltage still moves with the transistor corner, so at slow transistors the drops grow by a few percent, and M4's headroom is least at slow_hot.

The first topology
------------------

The first topology has no MP. Its first sizing, ``first_sizing`` below, reads 13.28 dB at fast_hot against the 14 dB row, with the noise figure at 4.33 dB against 4.5 dB. Its gain is set by R2, which the DC drop of M2's and M3's current across it limits. The design drawn before MP kept this topology with RB at 300 ohm, R1 at 310 ohm, M1 of 28 fingers and M3 above the cancellation condition gm3·R1 = gm2·(Rs ∥ RB), which lifts the transconductance at the summing node and cuts M2's share of the noise. It met every row on the schematic without the allowance, but its gain at fast_hot was only 0.73 dB above the row and its noise figure 0.38 dB below it, and with the allowance it missed the gain row.

The complementary path
----------------------

MP senses IN through CP beside M2 and carries part of M2's current, so that R2 can be about doubled without moving OUT. The study starts from the complementary candidate of the schematic study in the architecture note, at the drawn design's current densities, and keeps every target below at all seven corners with the allowance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
   * - gain
     - at least 15.5 dB
   * - NF at 1 GHz
     - at most 4.3 dB
   * - S11 from 0.3 to 2.4 GHz
     - at most -10.5 dB
   * - IIP3
     - at least -7 dBm
   * - supply current
     - at most 11 mA
   * - headroom of M1 to M4 and MP
     - at least 60 mV

``mp_start_15_ohm`` reproduces the schematic study's noise figure, 4.70 dB at fast_hot against its 4.69 dB. The shares of R1, RB, M3 and R2 come within 0.01 of that study's, MP's is 0.03 lower and M2's 0.06 higher. It reads 17.21 dB of gain and S11 of -9.40 dB at slow_hot, where the study read 16.43 dB and -10.41 dB, because the analysis also counts the bottom plates of C2 and CP and holds the currents with an ideal bias. ``mp_start`` takes the gate resistance of the allowance, 5 ohm, and reads 4.46 dB at fast_hot. S11 at -9.30 dB at slow_hot is the larger miss, since the plates add to an input that was already at its limit.

The attempts that follow each change the levers that the shares point at.

.. list-table::
   :header-rows: 1

   * - Design
     - Change
     - Worst NF
     - Worst S11
     - What misses
   * - ``mp_more_current``
     - M2 and MP at 5.5 and 4.5 mA through 28 and 12 fingers, C2 and CP at 4 and 2 pF, M3 at 1.8 mA, R2 at 170 ohm
     - 4.29 dB
     - -10.26 dB
     - S11, and M2's headroom at slow_cold, 50 mV
   * - ``mp_high_r1``
     - R1 at 400 ohm
     - 4.13 dB
     - -9.93 dB
     - S11
   * - ``mp_proposed``
     - from a coordinate search at fast_hot, slow_hot and slow_cold
     - 4.30 dB
     - -10.50 dB
     - headroom at 1.08 V and with the currents scaled apart
   * - ``mp_low_supply``
     - more of M2's current in MP, R2 at 165 ohm and VB4 at 0.88 V
     - 4.31 dB
     - -10.45 dB
     - NF and S11 by 0.01 and 0.05 dB

More current at the same widths raises gm2 and gmp without adding gate capacitance, and narrower M2 and smaller coupling capacitors take capacitance off the input. R1 at 400 ohm cuts its share but raises the input resistance at the low end of the band and the reactance at the top, so S11 misses. The search then traded every size, current and passive against the two figures, and ended where a step that lowers the noise figure raises S11 by as much. Its result, ``mp_proposed``, meets every target at the seven corners at the currents given, with 16.66 dB of gain and 4.30 dB of noise figure at fast_hot, S11 of -10.50 dB at slow_hot, IIP3 of -6.1 dBm at slow_cold, 8.46 mA and at least 76 mV of headroom. The noise figure and S11 sit on their targets with nothing to spare. At fast_hot the shares of F - 1 are R1 0.393, M2 0.321, RB 0.273, MP 0.247, M1 0.137, M3 0.120, gate wiring 0.095 and R2 0.079.

The current leaves 2.5 mA of the 11 mA for the reference, the replicas and MP's bias. MP has 10 fingers, so the halved common-source fault halves it exactly.

Two limits remain. First, the deck of ``tests/test_lna_analysis.py`` reads ``mp_proposed`` at 4.39 dB at fast_hot with the kit's full noise model, so the noise figure target holds in the analysis only. Second, M4 carries 2.7 mA of a sum of 12.2 mA that M2, M3 and MP move, so the currents scaled apart by 15 % move M4's current by 68 %, and no complementary design here keeps M4 in saturation in that case. At 1.08 V ``mp_proposed`` keeps only -11 to 6 mV on M4 at the hot corners, and it loses M4's headroom in both mixed sections. ``mp_low_supply`` keeps at least 65 mV at 1.08 V at every corner and 72 and 17 mV in the mixed sections, for 0.01 dB of noise figure and 0.05 dB of S11. The bias of MP must hold its current to that of M2 and M3 far tighter than 15 % for either design to keep M4 in saturation.

With the kit's induced gate noise counted, neither reaches 4.3 dB, and the shares of R1, M2 and RB hold it there.

The drawn design
~~~~~~~~~~~~~~~~

The drawn design, ``lna``, starts from ``mp_low_supply`` on the bias law of every other device and carries the allowance. MP's gate bias comes from a PMOS replica of one finger, whose drain the NMOS cascode mp_cascode holds on a copy of the summing node. The sink n_vbp, a mirror of ref_n1, takes the replica's current and the cascode's from p_vbp, and the analysis takes the sink's current from the kit's model at ref_n1's gate voltage with its drain on that copy, since it carries about 10 % less per finger than ref_n1 at its own drain. The replica's gate lies below the copy of the summing node, so the follower vbp_follower shifts the cascode's drain down to it.

Four drawn sizings were run with the benches before this one. With MP at 5 um fingers the replica needed about 1 V of gate drive, its gate sat within 0.14 V of VSS, and the cascode left saturation at 1.08 V and at slow_hot. At 7 um with a follower of 1/2 um the follower could not lift the gate far enough and MP left saturation at the hot corners. At 7 um with the follower of two 10/0.5 um fingers the cascode still left saturation at 1.08 V at the hot corners. At 10 um with a follower of one 4/0.5 um finger every bias device but the follower's sink held, and S11 rose to -9.79 dB at typical_hot. The drawn design has MP and its replica at 8 um fingers and M2 at 24 fingers. RG3 is 2 kohm where RG2 and RGP are 30 kohm, so that M3's gate network, with its corner near 40 MHz, shorts the 10 MHz difference product that two tones leave at d before M3 mixes it again. The LNA on the schematic note gives its figures on the schematic with the allowance. Against the targets it reads IIP3 -6.41 dBm at slow_cold and at least 71 mV of headroom at 1.08 V, and misses NF at 4.41 dB at fast_hot, S11 at -10.34 dB at slow_hot and the supply current at 11.05 mA.

The currents scaled apart by 15 % still take M4 out of saturation in the tables below. That case is a budget and not a corner. The bias loop holds MP's current to about ten times the replica's at every corner and supply, so the two currents move apart only by the mismatch of the replicas and mirrors. The design review note gives M4's current over mismatch.

IIP3 and the cancellation
-------------------------

The hand IIP3 of the drawn design reads -4.9 dBm at typical against -4.23 dBm from the ``two_tone`` bench in ``make signoff-allowance``, and -6.9 dBm at slow_cold against -6.41 dBm. The analysis carries no difference product through the gate networks. The design without MP read 3.7 dB optimistic at slow_hot, where M4's headroom was small, and the drawn design keeps about 170 mV there. The cascade formula that removes the buffer from the port's figure is in the two-tone post script, where the measured products are.

The noise figure with the cancellation defeated puts 1 nF from M3's gate to ground in the nodal matrix, as the ``cancel_off`` bench does in its copy of the netlist. Cancellation buys 2.6 to 3.2 dB of noise figure in the drawn design. The design ``lna_halved_cs`` is the planted fault halved_cs_width, M2 and MP with half their fingers and half their currents, and its noise figure crosses the 4.5 dB row at the three hot corners.

Designs
-------
"""

DESCRIPTIONS = {
    "lna": "The drawn design, from the cells of lna/params.toml, with the allowance and its currents from the reference and the mirror ratios at each corner.",
    "lna_halved_cs": "The drawn design with the fingers of M2 and MP halved and their replicas left alone, the planted fault halved_cs_width.",
    "first_sizing": "The first sizing of the resistive topology, with RB 250 ohm, R1 400 ohm and R2 100 ohm.",
    "mp_start_15_ohm": "The complementary candidate of the schematic study with the allowance and 15 ohm in the gate paths of M2 and MP. M1 has 24 fingers, "
                       "M2 36 fingers of 4.75 um, MP 14 fingers through 4 pF, RB 300 ohm, R1 310 ohm and R2 200 ohm.",
    "mp_start": "The same with the allowance's 5 ohm in the gate paths of M2 and MP.",
    "mp_more_current": "M2 and MP at 5.5 and 4.5 mA through 28 and 12 fingers, C2 and CP at 4 and 2 pF, M3 at 1.8 mA and R2 at 170 ohm.",
    "mp_high_r1": "The design above with R1 at 400 ohm.",
    "mp_proposed": "The proposed sizing. M1 has 28 fingers at 1.01 mA, M2 28 fingers of 4.75 um at 5.75 mA, MP 10 fingers at 4.75 mA, M3 16 fingers "
                   "at 1.7 mA and M4 104 fingers at 2.7 mA, with RB 275 ohm, R1 375 ohm, R2 180 ohm, C2 4 pF, CP 2 pF, C3 1.45 pF and VB4 0.9 V.",
    "mp_low_supply": "The proposed sizing with MP at 5 mA, M4 of 112 fingers at 2.45 mA, R2 at 165 ohm and VB4 at 0.88 V.",
}


def table(rows, header):
    """An RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def least(headrooms):
    """The least headroom and its device, or the reason that a budget case has none."""
    if isinstance(headrooms, str):
        return f"none, {headrooms}"
    worst = min(headrooms, key=headrooms.get)
    return f"{int(round(headrooms[worst]))} ({worst.upper()})"


def least_apart(case):
    """The least headroom of the worse order of currents scaled apart, and that order."""
    name, headrooms = case
    return f"{least(headrooms)}, {name}"


def write_document(results, path, sections=None):
    """The study as reStructuredText: for each design its figures, headroom, IIP3 and Friis sum, noise shares and mixed sections."""
    text = [DOCUMENT_HEAD]
    for design, by_corner in results.items():
        text.append(f"{design.name}\n{'~' * len(design.name)}\n\n{DESCRIPTIONS.get(design.name, '')}\n")
        rows = [[corner, f"{result['gain_db']:.2f}", f"{result['s11_db']:.2f}", f"{result['s11_4g_db']:.2f}", f"{result['nf_db']:.2f}",
                 f"{result['iip3_dbm']:.1f}", f"{result['current_ma']:.2f}", f"{result['cin_ff']:.0f}", f"{result['nodes']['in']:.2f}",
                 f"{result['nodes']['out']:.2f}"] for corner, result in by_corner.items()]
        text.append(table(rows, ["Corner", "Gain, dB", "S11 to 2.4 GHz, dB", "S11 at 4 GHz, dB", "NF at 1 GHz, dB", "IIP3, dBm", "Current, mA",
                                 "Input capacitance at 2.4 GHz, fF", "IN, V", "OUT, V"]))
        rows = [[corner, least(result["headroom_mv"]), least(result["headroom_high_mv"]), least_apart(result["headroom_apart_mv"]),
                 least_apart(result["headroom_high_apart_mv"]), least(result["headroom_low_supply_mv"])] for corner, result in by_corner.items()]
        text.append("\nThe least headroom in mV and its device, at the currents given, at 1.25 times them, with the NMOS and PMOS currents scaled apart "
                    f"by {SPLIT:.0%} in the worse order, both, and at 1.08 V.\n\n"
                    + table(rows, ["Corner", "At the currents", "At 1.25 times", "Apart", "At 1.25 times and apart", "At 1.08 V"]))
        rows = [[corner, f"{result['nf_cancel_off_db']:.2f}", f"{result['iip3_devices_dbm']:.1f}", f"{result['iip3_output_dbm']:.1f}",
                 f"{result['available_gain_db']:.2f}", f"{result['buffer_nf_db']:.2f}", f"{result['nf_chain_db']:.2f}"] for corner, result in by_corner.items()]
        text.append("\nThe noise figure with the cancellation defeated, the two parts of IIP3, and the buffer added by the Friis sum, all at 1 GHz.\n\n"
                    + table(rows, ["Corner", "NF with M3's gate grounded, dB", "IIP3 of M2, MP and M3, dBm", "IIP3 of the output stage, dBm",
                                   "Available gain, dB", "Buffer NF, dB", "Chain NF, dB"]))
        names = [name for name in SHARES if any(name in result["shares"] for result in by_corner.values())]
        rows = [[corner] + [f"{result['shares'].get(name, 0.0):.3f}" for name in names] for corner, result in by_corner.items()]
        text.append("\nShares of the noise factor above one, at 1 GHz.\n\n" + table(rows, ["Corner", *names]))
        if sections and design in sections:
            rows = [[name, least(found["given"]), least_apart(found["apart"])] for name, found in sections[design].items()]
            text.append(f"\nThe least headroom in mV in the kit's mixed sections at 125 °C, high resistors and {SECTION_SUPPLY} V.\n\n"
                        + table(rows, ["Section", "At the currents", "Apart"]))
    path.write_text("\n".join(text))


def run_corner(task):
    """One design at one corner, or in the mixed sections, in its own scratch folder."""
    design, corner = task
    with tempfile.TemporaryDirectory() as scratch:
        if corner == "sections":
            return section_headroom(design, Path(scratch))
        return evaluate(design, corner, Path(scratch))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python lna/analysis.py")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--designs", nargs="*")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, each on one thread")
    parser.add_argument("--write", action="store_true", help="write doc/lna_analysis.rst")
    arguments = parser.parse_args(argv)
    try:
        models()
        drawn = drawn_design()
        designs = [design for design in [*load_designs(), drawn, halved(drawn)] if not arguments.designs or design.name in arguments.designs]
        if arguments.designs and len(designs) < len(set(arguments.designs)):
            raise AnalysisError(f"no design is named {', '.join(sorted(set(arguments.designs) - {design.name for design in designs}))}")
        tasks = [(design, corner) for design in designs for corner in [*arguments.corners, "sections"]]

        # Print each figure as it comes, in the order of the tasks
        results, sections = {design: {} for design in designs}, {}
        with multiprocessing.Pool(max(1, arguments.jobs)) as pool:
            for (design, corner), result in zip(tasks, pool.imap(run_corner, tasks)):
                if corner == "sections":
                    sections[design] = result
                    print(f"{design.name:>20} {'mixed sections':>14}: " + ", ".join(f"{name} {least(found['given'])}, apart {least_apart(found['apart'])}"
                                                                                  for name, found in result.items()), flush=True)
                    continue
                results[design][corner] = result
                print(f"{design.name:>20} {corner:>14}: gain {result['gain_db']:5.2f} dB, S11 {result['s11_db']:6.2f} dB, "
                      f"NF {result['nf_db']:4.2f} dB, IIP3 {result['iip3_dbm']:5.1f} dBm, {result['current_ma']:5.2f} mA, "
                      f"headroom {least(result['headroom_mv'])}, apart {least_apart(result['headroom_apart_mv'])}", flush=True)
    except (AnalysisError, spice.SpiceError) as error:
        print(f"lna/analysis.py: {error}", file=sys.stderr)
        return 1
    if arguments.write:
        write_document(results, ROOT / "doc" / "lna_analysis.rst", sections)
        print("wrote doc/lna_analysis.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
