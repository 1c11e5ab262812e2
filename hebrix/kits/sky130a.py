# SKY130A kit

from .base import Cut, Kit, Limit, Rule, Wide


def _rule(value, name):
    return Rule(value, f"SKY130 Periphery Rules, {name}")


WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Contact slots across each resistor head, by body width in nm
SLOTS = {350: 1, 690: 1, 1410: 2, 2850: 4, 5730: 8}


def resistor_card(name, nets, width, length):
    size = f"{width:.2f}".replace(".", "p")
    return f"{name} {' '.join(nets)} sky130_fd_pr__res_xhigh_po_{size} l={round(length, 4):.10g}"


def capacitor_card(name, nets, width, length):
    return f"{name} {' '.join(nets)} sky130_fd_pr__cap_mim_m3_1 w={round(width, 4):.10g} l={round(length, 4):.10g}"


def mos_card(name, nets, model, width, length, fingers):
    return f"{name} {' '.join(nets)} {model} w={round(width, 4):.10g} l={round(length, 4):.10g} nf={fingers}"


KIT = Kit(
    name="sky130a",
    short="sky130a",
    process="sky130A",
    # Take the layer numbers from the kit's sky130A.map
    layers={
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "contact": (66, 44), "npc": (95, 20),
        "nplus": (93, 44), "pplus": (94, 20), "li1": (67, 20), "mcon": (67, 44),
        "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20), "via2": (69, 44), "metal3": (70, 20),
        "polyres": (66, 13), "urpm": (79, 20), "capm": (89, 44), "via3": (70, 44), "metal4": (71, 20),
    },
    labels={"li1": (67, 5), "metal1": (68, 5), "metal2": (69, 5), "metal3": (70, 5)},
    pins={"li1": (67, 16), "metal1": (68, 16), "metal2": (69, 16), "metal3": (70, 16)},
    rules={
        "nwell_width": _rule(0.84, "nwell.1"),
        "nwell_enclose_pdiff": _rule(0.18, "difftap.8"),
        "nwell_space_ndiff": _rule(0.34, "difftap.9"),
        "nwell_enclose_ntap": _rule(0.18, "difftap.10"),
        "nwell_space_ptap": _rule(0.13, "difftap.11"),
        "diff_width": _rule(0.15, "difftap.1"),
        "diff_space": _rule(0.27, "difftap.3"),
        "diff_extension": _rule(0.25, "poly.7"),
        "poly_width": _rule(0.15, "poly.1a"),
        "poly_space": _rule(0.21, "poly.2"),
        "poly_endcap": _rule(0.13, "poly.8"),
        "poly_space_diff": _rule(0.075, "poly.4"),
        "pplus_width": _rule(0.38, "psd.1"),
        "pplus_space": _rule(0.38, "psd.2"),
        "pplus_enclose_pdiff": _rule(0.125, "psd.5a"),
        "pplus_enclose_pgate": _rule(0.125, "psd.5a"),
        "pplus_enclose_ptap": _rule(0.125, "psd.5b"),
        "nplus_width": _rule(0.38, "nsd.1"),
        "nplus_space": _rule(0.38, "nsd.2"),
        "nplus_enclose_ndiff": _rule(0.125, "nsd.5a"),
        "nplus_enclose_ngate": _rule(0.125, "nsd.5a"),
        "nplus_enclose_ntap": _rule(0.125, "nsd.5b"),
        "contact_size": _rule(0.17, "licon.1"),
        "contact_space": _rule(0.17, "licon.2"),
        "diff_enclose_contact": _rule(0.04, "licon.5a"),
        "diff_endcap_contact": _rule(0.06, "licon.5c"),
        "tap_endcap_contact": _rule(0.12, "licon.7"),
        "poly_enclose_contact": _rule(0.05, "licon.8"),
        "poly_endcap_contact": _rule(0.08, "licon.8a"),
        "contact_space_gate": _rule(0.055, "licon.11"),
        "poly_contact_space_diff": _rule(0.19, "licon.14"),
        "poly_contact_space_pdiff": _rule(0.235, "licon.9 with psd.5a"),
        "npc_enclose_contact": _rule(0.10, "licon.15"),
        "npc_width": _rule(0.27, "npc.1"),
        "npc_space": _rule(0.27, "npc.2"),
        "li1_width": _rule(0.17, "li.1"),
        "li1_space": _rule(0.17, "li.3"),
        "li1_enclose_contact": _rule(0.0, "licon.4"),
        "li1_endcap_contact": _rule(0.08, "li.5"),
        "li1_area": _rule(0.0561, "li.6"),
        "mcon_size": _rule(0.17, "ct.1"),
        "mcon_space": _rule(0.19, "ct.2"),
        "li1_enclose_mcon": _rule(0.0, "ct.4"),
        "metal1_width": _rule(0.14, "m1.1"),
        "metal1_space": _rule(0.14, "m1.2"),
        "metal1_enclose_contact": _rule(0.03, "m1.4"),
        "metal1_endcap_contact": _rule(0.06, "m1.5"),
        "metal1_area": _rule(0.083, "m1.6"),
        "via1_size": _rule(0.15, "via.1a"),
        "via1_space": _rule(0.17, "via.2"),
        "metal1_enclose_via1": _rule(0.055, "via.4a"),
        "metal1_endcap_via1": _rule(0.085, "via.5a"),
        "metal_width": _rule(0.14, "m2.1"),
        "metal_space": _rule(0.14, "m2.2"),
        "metal_enclose_via": _rule(0.055, "m2.4"),
        "metal_endcap_via": _rule(0.085, "m2.5"),
        "metal_area": _rule(0.0676, "m2.6"),
        "via2_size": _rule(0.20, "via2.1a"),
        "via2_space": _rule(0.20, "via2.2"),
        "metal2_enclose_via2": _rule(0.04, "via2.4"),
        "metal2_endcap_via2": _rule(0.085, "via2.5"),
        "metal3_width": _rule(0.30, "m3.1"),
        "metal3_space": _rule(0.30, "m3.2"),
        "metal3_area": _rule(0.24, "m3.6"),
        "metal3_enclose_via2": _rule(0.065, "m3.4"),
        "metal3_endcap_via2": _rule(0.065, "m3.4"),
        "resistor_space": _rule(0.21, "poly.2"),
        "resistor_pplus_enclose": _rule(0.11, "rpm.4"),
        "resistor_npc_enclose": _rule(0.095, "npc.5"),
        "resistor_implant_enclose": _rule(0.20, "rpm.3"),
        "resistor_implant_width": _rule(1.27, "urpm.1a"),
        "resistor_space_diff": _rule(0.525, "rpm.3 with rpm.6"),
        "slot_width": _rule(0.19, "licon.1b"),
        "slot_length": _rule(2.00, "licon.1c"),
        "slot_space": _rule(0.51, "licon.2c"),
        "slot_endcap": _rule(0.08, "licon.1c with li.5"),
        "via3_size": _rule(0.20, "via3.1"),
        "via3_space": _rule(0.20, "via3.2"),
        "metal3_enclose_via3": _rule(0.06, "via3.4"),
        "metal3_endcap_via3": _rule(0.09, "via3.5"),
        "metal4_width": _rule(0.30, "m4.1"),
        "metal4_space": _rule(0.30, "m4.2"),
        "metal4_enclose_via3": _rule(0.065, "m4.3"),
        "capm_space": _rule(0.84, "capm.2a"),
        "capm_space_plate": _rule(1.20, "capm.2b"),
        "metal3_enclose_capm": _rule(0.14, "capm.3"),
        "capm_enclose_via3": _rule(0.14, "capm.4"),
        # Magic's full rules hold unrelated Metal3 1.34 um from capm, where the KLayout deck checks 0.5 um
        "capm_space_metal3": _rule(1.34, "capm.11"),
        "tie_extension": _rule(15.0, "LU.2"),
    },
    cuts=[
        Cut("contact", "diff", "li1", "contact_size", "contact_space", "diff_enclose_contact", "diff_endcap_contact",
            "li1_enclose_contact", "li1_endcap_contact"),
        Cut("contact", "tap", "li1", "contact_size", "contact_space", "diff_enclose_contact", "tap_endcap_contact",
            "li1_enclose_contact", "li1_endcap_contact"),
        Cut("contact", "poly", "li1", "contact_size", "contact_space", "poly_enclose_contact", "poly_endcap_contact",
            "li1_enclose_contact", "li1_endcap_contact"),
        Cut("mcon", "li1", "metal1", "mcon_size", "mcon_space", "li1_enclose_mcon", "li1_enclose_mcon",
            "metal1_enclose_contact", "metal1_endcap_contact"),
        Cut("via1", "metal1", "metal2", "via1_size", "via1_space", "metal1_enclose_via1", "metal1_endcap_via1",
            "metal_enclose_via", "metal_endcap_via"),
        Cut("via2", "metal2", "metal3", "via2_size", "via2_space", "metal2_enclose_via2", "metal2_endcap_via2",
            "metal3_enclose_via2", "metal3_endcap_via2"),
        Cut("via3", "metal3", "metal4", "via3_size", "via3_space", "metal3_enclose_via3", "metal3_endcap_via3",
            "metal4_enclose_via3", "metal4_enclose_via3"),
        Cut("via3", "capm", "metal4", "via3_size", "via3_space", "capm_enclose_via3", "capm_enclose_via3",
            "metal4_enclose_via3", "metal4_enclose_via3"),
    ],
    devices={"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8", "resistor": "sky130_fd_pr__res_xhigh_po", "capacitor": "sky130_fd_pr__cap_mim_m3_1"},
    limits={
        "mos_l": Limit(0.15, 10.0, "poly.1a below, Hebrix's generator above"),
        "mos_w": Limit(0.42, 10.0, "difftap.2 below, Hebrix's generator above"),
        "mos_fingers": Limit(1, 64, "Hebrix's generator"),
        "resistor_w": Limit(0.35, 5.73, "the widths of sky130_fd_pr__res_xhigh_po"),
        "resistor_l": Limit(0.51, 100.0, "poly.1a on the body between the heads below, Hebrix's generator above"),
        "bus_width": Limit(0.14, 3.0, "m2.1 below, m2.3a and LU.2 above"),
        "stacked_bus_width": Limit(0.37, 3.0, "via2.1a with via2.5 at both ends below, m2.3a and LU.2 above"),
        "pair_w": Limit(0.50, 10.0, "via2.1a with m3.4 and via2.5 at both ends below, Hebrix's generator above"),
        "capacitor_w": Limit(1.0, 30.0, "capm.1 below, Hebrix's generator above"),
        "capacitor_l": Limit(1.0, 30.0, "capm.1 below, Hebrix's generator above"),
        "ring_width": Limit(0.25, 6.0, "licon.1 with licon.5a on both sides below, Hebrix's generator above"),
    },
    metals=["metal1", "metal2", "metal3"],
    mos_card=mos_card,
    resistor_card=resistor_card,
    resistor_widths=WIDTHS,
    resistor_head="slot",
    resistor_slots=SLOTS,
    capacitor_card=capacitor_card,
    local="li1",
    wide={
        "metal1": [Wide(3.0, 0.0, 0.28, "SKY130 Periphery Rules, m1.3b")],
        "metal2": [Wide(3.0, 0.0, 0.28, "SKY130 Periphery Rules, m2.3b")],
        "metal3": [Wide(3.0, 0.0, 0.40, "SKY130 Periphery Rules, m3.3d")],
        "metal4": [Wide(3.0, 0.0, 0.40, "SKY130 Periphery Rules, m4.5ab")],
    },
)
