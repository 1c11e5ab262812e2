# LNA hand analysis

import argparse
import dataclasses
import math
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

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
    process, temp = CORNERS[corner].process, CORNERS[corner].temp
    body = vdd if device.kind == "pmos" else 0.0
    return "\n".join([
        f"{device.model} at {corner}",
        f".lib {models() / 'models' / 'cornerMOSlv.lib'} mos_{process}",
        f"XD d g s b {device.model} w={device.w * device.fingers}u l={device.l}u ng={device.fingers}",
        f"VG g 0 {gate}", f"VD d 0 {drain}", f"VS s 0 {source}", f"VB b 0 {body}", f".temp {temp}",
    ])


def operating_point(device, corner, drain, source, vdd, folder):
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
        raise AnalysisError(f"{device} does not reach {device.current * 1e3:.3f} mA at {corner}")
    gate = float(numpy.interp(device.current, currents[order], gates[order]))

    # Take the operating point at that gate voltage
    prefix = "@n.xd.n" + device.model
    point = device_deck(device, corner, gate, drain, source, vdd) + "\n.control\nop\n" \
        + "\n".join(f"print {prefix}[{name}]" for name in PROBES) + "\nprint i(vd)\n.endc\n.end\n"
    found = ngspice(point, folder, [f"{prefix}[{name}]" for name in PROBES] + ["i(vd)"]).figures
    result = {name: found[f"{prefix}[{name}]"] for name in PROBES}
    result.update(gate=gate, current=-sign * found["i(vd)"], vgs=abs(gate - source), vds=abs(drain - source))
    return result


def coefficients(device, corner, point, folder, span=0.06):
    """The first- and third-order coefficients of an NMOS drain current in its gate voltage about its operating point, in A/V and A/V^3."""
    drain, source, gate = point["vds"], 0.0, point["gate"]
    deck = device_deck(device, corner, gate, drain, source, 1.2) + "\n.control\n" \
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
    load: float = 50e-15
    pads: float = 100e-15
    complement: Device = None
    sink: Device = None
    vdd: float = 1.2
    vb4: float = 0.95
    bias: "Bias" = None
    cancel_off: bool = False


@dataclasses.dataclass(frozen=True)
class Bias:
    """The drawn reference and the mirror ratios that carry its current to each device, resistances in ohm at typical."""

    reference: Device
    rref: float
    current: float
    branches: float
    cascode: Device
    rsum: float


def passive_scale(corner):
    sheet, temp = sg13g2.RESISTOR_SHEET[CORNERS[corner].res], CORNERS[corner].temp
    return sheet / sg13g2.RESISTOR_SHEET["typ"] * (1 + sg13g2.RESISTOR_TC1 * (temp - 27))


def bias(design, corner, folder):
    """The DC node voltages and the operating point of every device at a corner."""
    scale = passive_scale(corner)
    rb, r1, r2 = design.rb * scale, design.r1 * scale, design.r2 * scale
    vin = design.m1.current * rb if design.sink is None else 0.3
    vd = design.vdd - design.m1.current * r1
    sum_current = design.m2.current + design.m3.current - (design.complement.current if design.complement else 0.0)
    if abs(design.m4.current - sum_current) > 0.01 * sum_current:
        raise AnalysisError(f"{design.name}: M4 is given {design.m4.current * 1e3:.3f} mA, but M2 and M3 less the complement leave it {sum_current * 1e3:.3f} mA")
    vout = design.vdd - sum_current * r2
    points = {"m1": operating_point(design.m1, corner, vd, vin, design.vdd, folder)}

    # Settle the summing node under M4 by a few passes, since M4's gate-source voltage depends on it
    vsum = 0.3
    for _ in range(4):
        points["m4"] = operating_point(design.m4, corner, vout, vsum, design.vdd, folder)
        vsum = design.vb4 - points["m4"]["vgs"]
    points["m2"] = operating_point(design.m2, corner, vsum, 0.0, design.vdd, folder)
    points["m3"] = operating_point(design.m3, corner, vsum, 0.0, design.vdd, folder)
    if design.complement:
        points["complement"] = operating_point(design.complement, corner, vsum, design.vdd, design.vdd, folder)
    if design.sink:
        points["sink"] = operating_point(design.sink, corner, vin, 0.0, design.vdd, folder)
    nodes = {"in": vin, "d": vd, "sum": vsum, "out": vout}
    return nodes, points, {"rb": rb, "r1": r1, "r2": r2}


NODES = ("in", "d", "g2", "g3", "sum", "out", "gp")


def small_signal(design, points, resistors, frequency, temp):
    """The node admittance matrix at a frequency, and the noise current sources as (name, node a, node b, A^2/Hz)."""
    index = {node: position for position, node in enumerate(NODES)}
    size = len(NODES)
    matrix = numpy.zeros((size, size), dtype=complex)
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

    # Common-source and inverting paths into the summing node
    admit("in", "g2", 1j * omega * design.c2)
    resistor("g2", None, design.gate_resistor, "gate resistors")
    mos(points["m2"], "sum", "g2", None)
    noise.append(("M2", "sum", None, points["m2"]["sid"]))
    admit("d", "g3", 1j * omega * design.c3)
    if design.cancel_off:
        admit("g3", None, 1j * omega * 1e-9)
    resistor("g3", None, design.gate_resistor, "gate resistors")
    mos(points["m3"], "sum", "g3", None)
    noise.append(("M3", "sum", None, points["m3"]["sid"]))
    if design.complement:
        admit("in", "gp", 1j * omega * design.c2)
        resistor("gp", None, design.gate_resistor, "gate resistors")
        mos(points["complement"], "sum", "gp", None)
        noise.append(("complement", "sum", None, points["complement"]["sid"]))
    else:
        admit("gp", None, 1.0)

    # Cascode and load
    mos(points["m4"], "out", None, "sum")
    noise.append(("M4", "out", "sum", points["m4"]["sid"]))
    resistor("out", None, resistors["r2"], "R2")
    admit("out", None, 1j * omega * design.load)
    return matrix, noise, index


def response(design, points, resistors, frequency, temp):
    """Gain IN to OUT, input impedance and noise factor with the share of each noise source."""
    matrix, noise, index = small_signal(design, points, resistors, frequency, temp)

    # Drive the input node with one ampere of the Norton source; the source resistor is already in the matrix
    drive = numpy.zeros(len(NODES), dtype=complex)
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
            "gates": {name: abs(volts[index[name]] / volts[index["in"]]) for name in ("g2", "g3")}, "input": abs(volts[index["in"]] / RS),
            "factor": factor, "zout": zout, "available_gain": available, "zin": zin, "cin_ff": 1e15 * (1 / zin).imag / (2 * math.pi * frequency), "shares": {name: value / shares["source"] for name, value in shares.items() if name != "source"}}


def scaled(design, factor, vdd):
    """The design with every current multiplied by factor and the supply at vdd."""
    devices = {key: dataclasses.replace(getattr(design, key), current=getattr(design, key).current * factor)
               for key in ("m1", "m2", "m3", "m4", "complement", "sink") if getattr(design, key)}
    return dataclasses.replace(design, vdd=vdd, **devices)


def headroom(points):
    return {name: 1e3 * (point["vds"] - point["vdss"]) for name, point in points.items() if name != "sink"}


def stressed_headroom(design, corner, folder, factor, vdd):
    """The headroom with the currents and supply of a budget case; a case with no operating point says so."""
    try:
        return headroom(bias(scaled(design, factor, vdd), corner, folder)[1])
    except AnalysisError as error:
        return str(error)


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
    return dataclasses.replace(moved, vb4=vb4)


def iip3(design, points, response_1ghz, corner, folder):
    """IIP3 in dBm of available power per tone, from the third-order coefficients of M2 and M3 at the gate swings of each."""
    first = third = 0.0
    for name, gate in (("m2", "g2"), ("m3", "g3")):
        a1, a3 = coefficients(getattr(design, name), corner, points[name], folder)
        swing = response_1ghz["gates"][gate]
        first += a1 * swing
        third += a3 * swing ** 3
    if third == 0:
        raise AnalysisError(f"M2 and M3 give no third-order current at {corner}")

    # Refer the intercept at IN back to the source's EMF, which one ampere of Norton drive sets to RS volts
    at_input = math.sqrt(4 / 3 * abs(first / third))
    source = at_input / response_1ghz["input"]
    return 10 * math.log10(source ** 2 / (8 * RS) / 1e-3)


BUFFER_NETLIST = ROOT / "build" / "lna" / "spice" / "lna_buffer.spice"


def buffer_noise_factor(resistance, corner, folder, netlist=BUFFER_NETLIST):
    """The noise factor of lna_buffer at 1 GHz from a source resistance at 290 K into a noiseless 50 ohm load."""
    if not Path(netlist).is_file():
        raise AnalysisError(f"{netlist} is missing; run make lna")
    at, library = CORNERS[corner], models() / "models"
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


def evaluate(design, corner, folder):
    design = at_corner(design, corner, folder)
    nodes, points, resistors = bias(design, corner, folder)
    temp = CORNERS[corner].temp
    at = {frequency: response(design, points, resistors, frequency, temp) for frequency in (0.3e9, 1e9, 2.4e9, 4e9)}
    current = design.m1.current + design.m2.current + design.m3.current
    chain = {}
    if design.bias:
        current += design.bias.branches * reference_current(design.bias, corner, folder)

        # Add the buffer by Friis, from the LNA's available gain into the resistance that OUT presents without the buffer
        bare = response(dataclasses.replace(design, load=0.0), points, resistors, 1e9, temp)
        buffer = buffer_noise_factor(bare["zout"].real, corner, folder)
        chain = {"nf_chain_db": 10 * math.log10(at[1e9]["factor"] + (buffer - 1) / bare["available_gain"]),
                 "buffer_nf_db": 10 * math.log10(buffer), "available_gain_db": 10 * math.log10(bare["available_gain"]),
                 "nf_cancel_off_db": response(dataclasses.replace(design, cancel_off=True), points, resistors, 1e9, temp)["nf_db"],
                 "iip3_dbm": iip3(design, points, at[1e9], corner, folder)}
    return {**chain,
        "gain_db": min(at[f]["gain_db"] for f in (0.3e9, 1e9, 2.4e9)), "gain_24_db": at[2.4e9]["gain_db"],
        "s11_db": max(at[f]["s11_db"] for f in (0.3e9, 1e9, 2.4e9)), "s11_4g_db": at[4e9]["s11_db"],
        "nf_db": at[1e9]["nf_db"], "shares": at[1e9]["shares"], "current_ma": 1e3 * current, "cin_ff": at[2.4e9]["cin_ff"],
        "headroom_mv": headroom(points), "nodes": nodes,
        "headroom_high_mv": stressed_headroom(design, corner, folder, 1.25, design.vdd),
        "headroom_low_supply_mv": stressed_headroom(design, corner, folder, 1.0, 1.08),
        "gm_ms": {name: 1e3 * point["gm"] for name, point in points.items()},
    }


def load_designs(path=PARAMS):
    """The candidate sizings of the study, from the analysis table of params.toml."""
    text = tomllib.loads(Path(path).read_text())
    designs = []
    for name, entry in text.get("analysis", {}).items():
        given = dict(entry)
        for key in ("m1", "m2", "m3", "m4", "complement", "sink"):
            if key in given:
                given[key] = Device(**given[key])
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
    """The LNA as lna/params.toml draws it, each current set by the reference and the mirror ratios at typical."""
    text = tomllib.loads(Path(path).read_text())
    cells, buffer = text.get("lna"), text.get("lna_buffer")
    if not cells or not buffer:
        raise AnalysisError(f"{path} has no [lna] or [lna_buffer] table")

    def device(role, current=0.0):
        entry = cells[role]
        return Device(entry["kind"], entry["w"], entry["l"], entry["fingers"], current)

    def width(role):
        return cells[role]["w"] * cells[role]["fingers"]

    # Carry the reference current through each mirror output into its replica
    unit = width("ref_p2")
    for role in ("ref_p1", "p_vb1", "p_vb2", "p_vb3", "p_vb4"):
        if (cells[role]["w"], cells[role]["l"]) != (cells["ref_p2"]["w"], cells["ref_p2"]["l"]):
            raise AnalysisError(f"{role} differs from ref_p2 in finger width or length, so its ratio is not a finger count")
    rref = resistance(cells["rref"])
    with tempfile.TemporaryDirectory() as scratch:
        reference = Bias(device("ref_n1"), rref, 1e-6 * 50, 0.0, device("m4_bias"), 0.0)
        current = reference_current(reference, "typical", Path(scratch))
        load = buffer_load(buffer, Path(scratch))
    branch = {role: current * width(role) / unit for role in ("p_vb1", "p_vb2", "p_vb3", "p_vb4")}
    i1 = branch["p_vb1"] * width("m1") / width("m1_replica")
    i2 = branch["p_vb2"] * width("m2") / width("m2_replica")
    i3 = branch["p_vb3"] * width("m3") / width("m3_replica")
    bias = Bias(device("ref_n1"), rref, current, 1.0 + width("ref_p1") / unit + sum(branch.values()) / current,
                device("m4_bias", branch["p_vb4"]), resistance(cells["rsum"]))
    return Design(name="lna", m1=device("m1", i1), m2=device("m2", i2), m3=device("m3", i3), m4=device("m4", i2 + i3),
                  rb=resistance(cells["rb"]), r1=resistance(cells["r1"]), r2=resistance(cells["r2"]),
                  c2=capacitance(cells["c2"]), c3=capacitance(cells["c3"]), gate_resistor=resistance(cells["rg2"]), load=load, bias=bias)


def halved(design):
    """The drawn design with M2's fingers halved and its replica left alone, so that M2's current halves too."""
    m2 = dataclasses.replace(design.m2, fingers=design.m2.fingers // 2, current=design.m2.current * (design.m2.fingers // 2) / design.m2.fingers)
    m4 = dataclasses.replace(design.m4, current=m2.current + design.m3.current)
    return dataclasses.replace(design, name=f"{design.name}_halved_cs", m2=m2, m4=m4)


SHARES = ("RB", "M1", "R1", "M2", "complement", "M3", "M4", "R2", "gate resistors")

DOCUMENT_HEAD = """LNA hand analysis
=================

This file is generated by ``python lna/analysis.py --write`` from the designs in ``lna/params.toml``. Change those and run it again rather than editing the tables here. The figures in the text are those of the tables, unless a sentence names another run, such as the LNA on the schematic note, whose table names the signoff run that made it.

How the analysis works
----------------------

For each device of a design and each of the seven corners of the LNA specification table, the analysis runs ngspice on the kit's model at the device's drain current, with its drain and source at the node voltages of the design. It takes gm, gmb, gds, the intrinsic and overlap capacitances, the junction capacitances and the drain noise current from that operating point. The rppd resistors follow the kit's sheet resistance of each resistor corner and its body tempco. The input carries 100 fF of pads and the output 50 fF of buffer input, except in the drawn design.

The candidate sizings hold every current constant with ideal gate biases. The drawn design, ``lna``, takes its sizes from the cells of ``lna/params.toml`` and its currents from its bias law. At each corner the analysis solves the reference current, the gate-source voltage of ref_n1 over RREF, and carries it through the mirror ratios into each replica. It loads OUT with the input capacitance of ``lna_buffer``'s follower at the follower's own operating point.

The small-signal circuit of the core is then solved as a nodal matrix at 0.3, 1, 2.4 and 4 GHz. The gain is v(OUT)/v(IN), the least from 0.3 to 2.4 GHz. S11 is the largest from 0.3 to 2.4 GHz, taken from the input impedance against 50 ohm. The noise factor at 1 GHz is the total output noise over the output noise of the source resistor at 290 K, with every other source at the corner temperature. The share of each source is its output noise over that of the source resistor. The headroom is the drain-source voltage less the saturation voltage of every device, the least of them in the tables, at the nominal currents, at 1.25 times every current and at a supply of 1.08 V. A budget case in which a device can't carry its current says so in its cell. The input capacitance is the imaginary part of the input admittance at 2.4 GHz over the angular frequency, against a budget of 880 fF.

For the drawn design the buffer is added by the Friis sum at 1 GHz. The LNA's available gain is taken from the Thevenin source that OUT presents without the buffer, and the buffer's noise figure from an ngspice noise run of ``lna_buffer`` fed from a resistor equal to the real part of that source's impedance at 290 K.

``tests/test_lna_analysis.py`` runs the core of the first sizing at typical as a transistor-level ngspice deck with the same ideal bias and passives. The analysis and the deck agree within 0.01 dB of gain, 0.1 dB of S11 at 2.4 GHz and 0.05 dB of noise figure. The same deck with the complementary PMOS added reads the complement design at fast_hot within 0.01 dB of gain and 0.07 dB of noise figure. The same file holds the drawn design against the ``sparam`` and ``noise`` benches at typical, within 1 dB of gain, 0.5 dB of noise figure, 5 % of supply current and 2 dB of S11 at 2.4 GHz, and the noise figure that the buffer adds within 0.15 dB.

Bias law
--------

The drawn design takes one bias law for every device. Every current is the gate-source voltage of ref_n1 over an rppd resistor, so the currents go as 1/R of the rppd resistors. The drops across RB, R1 and R2, which set IN, D and OUT, then hold over the resistor corners, and with them the headroom of M1 to M4, which is what runs out first at 125 °C. ref_n1 sits near its zero-temperature-coefficient point, so the current moves by under 2 % from -40 to 125 °C. A bias that holds every gm constant raises the currents at 125 °C as the mobility falls, and holding gm1 alone pulls IN up and D down until M1 runs out of headroom. A constant current moves the nodes with the ±10 % of the resistor corners instead. The gate-source voltage still moves with the transistor corner, so at slow transistors the drops grow by a few percent, and M4's headroom is least at slow_hot.

What the study shows
--------------------

The first topology, with resistive loads, loses its gain at the hot corners. Its first sizing, ``first_sizing`` below, reads 13.3 dB at fast_hot against the 14 dB row, with the noise figure at 4.33 dB against 4.5 dB. Its gain is set by R2, which the DC drop of M2's and M3's current across it limits.

A PMOS common-source device beside M2 carries part of M2's current, so that R2 can be doubled, and adds its own transconductance. It gives 5 to 6 dB of gain above the row at every hot corner, but a reviewer found that it doesn't hold as written. The DC current of M4 and R2 is the difference of two currents, the PMOS bias must follow VDD, and the doubled R2 leaves little IIP3 margin. The design review note holds the findings, and the change is not adopted. Cutting RB to 200 ohm and R1 to 300 ohm keeps every device in saturation at 1.25 times the currents but puts the noise figure at 4.4 to 4.7 dB at the hot corners.

The drawn design keeps the first topology and takes its margin from three places. RB is raised from 250 to 300 ohm, which lowers its noise, and R1 is cut from 400 to 310 ohm, which keeps D high enough for M1 at 1.3 mA. M1 of 28 fingers keeps the match. M3 sits above the cancellation condition gm3·R1 = gm2·(Rs ∥ RB), which lifts the transconductance at the summing node and cuts M2's share of the noise. The bias law holds the node voltages over the resistor corners. With the 100 fF input pad, M2 is as wide as S11 allows, and the LNA on the schematic note reads S11 at slow_hot 0.42 dB inside its row. That note reads the least IIP3 at slow_hot, -7.36 dBm against the -8 dBm row, where M4 also has its least headroom. The IIP3 of M2 and M3 alone is far higher there, so the output swing against M4's headroom sets it.

So the drawn design meets every row on the schematic but not the margins that this analysis aims at. In the LNA on the schematic note its least gain at typical is 16.7 dB, above the 16 dB target, but at fast_hot it is 0.73 dB above the row where the target is 1 dB, and its noise figure is 0.38 dB below the row where the target is 0.5 dB. S11 binds the rest. The input carries about 0.8 pF, and every finger more on M2 or M1 that would lower the noise moves S11 at slow_hot past its row.

IIP3 and the cancellation
-------------------------

IIP3 is taken from the first- and third-order coefficients of M2 and M3. Each is fitted to the kit model's drain current over 60 mV of gate voltage either side of its bias, and weighted by the gate swing that the nodal solution gives it at 1 GHz. The intercept at IN is then referred back to the available power of the source. It leaves out M4 and the output swing, so it reads 1.7 dB above the ``two_tone`` bench of the LNA on the schematic note at typical and far above it at slow_hot, where the bench finds the output stage in charge. The cascade formula that removes the buffer from the port's figure is in the two-tone post script, where the measured products are. In that note it agrees with the figure at the LNA output within 0.24 dB at every corner.

The noise figure with the cancellation defeated puts 1 nF from M3's gate to ground in the nodal matrix, as the ``cancel_off`` bench does in its copy of the netlist. The two agree within 0.05 dB at typical against the LNA on the schematic note. Cancellation buys 3.5 to 4.3 dB of noise figure. The design ``lna_halved_cs`` is the planted fault halved_cs_width, M2 with half its fingers and half its current, and its noise figure passes the row at the three hot corners.

Designs
-------
"""

DESCRIPTIONS = {
    "lna": "The drawn design, from the cells of lna/params.toml, with its currents from the reference and the mirror ratios at each corner.",
    "lna_halved_cs": "The drawn design with the fingers of M2 halved and its replica left alone, the planted fault halved_cs_width.",
    "first_sizing": "The first sizing of the resistive topology, with RB 250 ohm, R1 400 ohm and R2 100 ohm.",
    "complement": "M2 halved to 120 um at 4 mA, with a PMOS of 80 um carrying 2.5 mA of its current, R2 at 200 ohm, M3 at 0.8 mA for the cancellation and M4 at the 2.3 mA left.",
    "complement_wide": "M2 at 160 um and 5 mA, with a PMOS of 120 um carrying 3 mA, R2 at 200 ohm.",
    "complement_low_drop": "The complement design with the drops across RB and R1 cut to 200 and 300 ohm, M3 at 60 um and 1 mA to keep the balance, and VB4 at 0.9 V.",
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
    return f"{headrooms[worst]:.0f} ({worst.upper()})"


def write_document(results, path):
    """The study as reStructuredText, one table of figures and one of noise shares for each design."""
    text = [DOCUMENT_HEAD]
    for design, by_corner in results.items():
        text.append(f"{design.name}\n{'~' * len(design.name)}\n\n{DESCRIPTIONS.get(design.name, '')}\n")
        rows = []
        for corner, result in by_corner.items():
            rows.append([corner, f"{result['gain_db']:.2f}", f"{result['s11_db']:.2f}", f"{result['s11_4g_db']:.2f}", f"{result['nf_db']:.2f}",
                         f"{result['current_ma']:.2f}", f"{result['cin_ff']:.0f}", least(result["headroom_mv"]),
                         least(result["headroom_high_mv"]), least(result["headroom_low_supply_mv"]), f"{result['nodes']['in']:.2f}",
                         f"{result['nodes']['out']:.2f}"])
        text.append(table(rows, ["Corner", "Gain, dB", "S11 to 2.4 GHz, dB", "S11 at 4 GHz, dB", "NF at 1 GHz, dB", "Current, mA",
                                 "Input capacitance at 2.4 GHz, fF", "Least headroom, mV", "At 1.25 times the currents, mV", "At 1.08 V, mV", "IN, V", "OUT, V"]))
        if all("nf_chain_db" in result for result in by_corner.values()):
            rows = [[corner, f"{result['nf_db']:.2f}", f"{result['nf_cancel_off_db']:.2f}", f"{result['iip3_dbm']:.1f}", f"{result['available_gain_db']:.2f}",
                     f"{result['buffer_nf_db']:.2f}", f"{result['nf_chain_db']:.2f}"] for corner, result in by_corner.items()]
            text.append("\nThe noise figure with the cancellation defeated, IIP3 from M2 and M3, and the buffer added by the Friis sum, all at 1 GHz.\n\n"
                        + table(rows, ["Corner", "NF, dB", "NF with M3's gate grounded, dB", "IIP3 of M2 and M3, dBm", "Available gain, dB",
                                       "Buffer NF, dB", "Chain NF, dB"]))
        names = [name for name in SHARES if any(name in result["shares"] for result in by_corner.values())]
        rows = [[corner] + [f"{result['shares'].get(name, 0.0):.3f}" for name in names] for corner, result in by_corner.items()]
        text.append("\nShares of the noise factor above one, at 1 GHz.\n\n" + table(rows, ["Corner", *names]))
    path.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python lna/analysis.py")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--designs", nargs="*")
    parser.add_argument("--write", action="store_true", help="write doc/lna_analysis.rst")
    arguments = parser.parse_args(argv)
    try:
        models()
        drawn = drawn_design()
        designs = [design for design in [*load_designs(), drawn, halved(drawn)] if not arguments.designs or design.name in arguments.designs]
        results = {}
        with tempfile.TemporaryDirectory() as scratch:
            for design in designs:
                results[design] = {}
                for corner in arguments.corners:
                    result = evaluate(design, corner, Path(scratch))
                    results[design][corner] = result
                    worst = min(result["headroom_mv"].values())
                    print(f"{design.name:>16} {corner:>13}: gain {result['gain_db']:5.2f} dB, S11 {result['s11_db']:6.2f} dB, "
                          f"NF {result['nf_db']:4.2f} dB, {result['current_ma']:4.2f} mA, headroom {worst:4.0f} mV", flush=True)
    except (AnalysisError, spice.SpiceError) as error:
        print(f"lna/analysis.py: {error}", file=sys.stderr)
        return 1
    if arguments.write:
        write_document(results, ROOT / "doc" / "lna_analysis.rst")
        print("wrote doc/lna_analysis.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
