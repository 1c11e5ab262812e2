# SG13G2 kit

from .base import Cut, Kit, Limit, Rule, Wide


def _rule(value, section, name):
    return Rule(value, f"SG13G2 Layout Rules, {section} {name}")


def _wide(width, run, space, section, name):
    return Wide(width, run, space, f"SG13G2 Layout Rules, {section} {name}")


def resistor_card(name, nets, width, length):
    return f"{name} {' '.join(nets)} rppd w={round(width, 4):.10g}u l={round(length, 4):.10g}u b=0"


def capacitor_card(name, nets, width, length):
    return f"{name} {' '.join(nets)} cap_cmim w={round(width, 4):.10g}u l={round(length, 4):.10g}u"


def mos_card(name, nets, model, width, length, fingers):
    return f"{name} {' '.join(nets)} {model} w={round(width, 4):.10g}u l={round(length, 4):.10g}u ng={fingers}"


# rppd sheet resistance in ohm per square at each resistor corner, SG13G2 ngspice model library, resistor corners (rsh_rppd)
RESISTOR_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}

# rppd body tempco per kelvin from 27 C, SG13G2 ngspice model library, resistor models, res_rppd (tc1)
RESISTOR_TC1 = 170e-6

# cap_cmim area capacitance in F/um2 at cap_typ and perimeter capacitance in F/um, SG13G2 ngspice model library,
# capacitor corners (cap_carea) and capacitor models, cmim_core (CJSW)
CAPACITOR_AREA = 1.5e-15
CAPACITOR_PERIMETER = 0.04e-15

# Metal5 to substrate in F/um2 and its fringe in F/um, which the MIM's bottom plate carries, Magic extraction rules of
# the kit, style ngspice, default variant (defaultareacap and defaultperimeter of allm5)
METAL5_AREA = 7.136e-18
METAL5_PERIMETER = 27.527e-18


KIT = Kit(
    name="sg13g2",
    short="sg13g2",
    process="ihp-sg13g2",
    # Take the layer numbers from the kit's sg13g2.map
    layers={
        "diff": (1, 0), "tap": (1, 0), "poly": (5, 0), "contact": (6, 0), "pplus": (14, 0), "nwell": (31, 0),
        "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
        "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topmetal1": (126, 0), "topmetal2": (134, 0),
        "salblock": (28, 0), "extblock": (111, 0), "polyres": (128, 0), "mim": (36, 0), "vmim": (129, 0), "topvia1": (125, 0),
    },
    labels={"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25)},
    pins={"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2), "metal5": (67, 2)},
    rules={
        "nwell_width": _rule(0.62, "5.1", "NW.a"),
        "nwell_enclose_pdiff": _rule(0.31, "5.1", "NW.c"),
        "nwell_space_ndiff": _rule(0.31, "5.1", "NW.d"),
        "nwell_enclose_ntap": _rule(0.24, "5.1", "NW.e"),
        "nwell_space_ptap": _rule(0.24, "5.1", "NW.f"),
        "diff_width": _rule(0.15, "5.5", "Act.a"),
        "diff_space": _rule(0.21, "5.5", "Act.b"),
        "diff_extension": _rule(0.23, "5.5", "Act.c"),
        "diff_enclosed_area": _rule(0.15, "5.5", "Act.e"),
        "poly_width": _rule(0.13, "5.8", "Gat.a"),
        "poly_space": _rule(0.18, "5.8", "Gat.b"),
        "poly_endcap": _rule(0.18, "5.8", "Gat.c"),
        "poly_space_diff": _rule(0.07, "5.8", "Gat.d"),
        "pplus_width": _rule(0.31, "5.10", "pSD.a"),
        "pplus_space": _rule(0.31, "5.10", "pSD.b"),
        "pplus_enclose_pdiff": _rule(0.18, "5.10", "pSD.c"),
        "pplus_enclose_ptap": _rule(0.03, "5.10", "pSD.c1"),
        "pplus_space_ndiff": _rule(0.18, "5.10", "pSD.d"),
        "pplus_space_ntap": _rule(0.03, "5.10", "pSD.d1"),
        "pplus_enclose_pgate": _rule(0.30, "5.10", "pSD.i"),
        "pplus_space_ngate": _rule(0.30, "5.10", "pSD.j"),
        "pplus_enclosed_area": _rule(0.25, "5.10", "pSD.l"),
        "contact_size": _rule(0.16, "5.14", "Cnt.a"),
        "contact_space": _rule(0.18, "5.14", "Cnt.b"),
        "contact_array_space": _rule(0.20, "5.14", "Cnt.b1"),
        "diff_enclose_contact": _rule(0.07, "5.14", "Cnt.c"),
        "poly_enclose_contact": _rule(0.07, "5.14", "Cnt.d"),
        "poly_contact_space_diff": _rule(0.14, "5.14", "Cnt.e"),
        "contact_space_gate": _rule(0.11, "5.14", "Cnt.f"),
        "metal1_width": _rule(0.16, "5.16", "M1.a"),
        "metal1_space": _rule(0.18, "5.16", "M1.b"),
        "metal1_enclose_contact": _rule(0.0, "5.16", "M1.c"),
        "metal1_endcap_contact": _rule(0.05, "5.16", "M1.c1"),
        "metal1_area": _rule(0.09, "5.16", "M1.d"),
        "via1_size": _rule(0.19, "5.19", "V1.a"),
        "via1_space": _rule(0.22, "5.19", "V1.b"),
        "via1_array_space": _rule(0.29, "5.19", "V1.b1"),
        "metal1_enclose_via1": _rule(0.01, "5.19", "V1.c"),
        "metal1_endcap_via1": _rule(0.05, "5.19", "V1.c1"),
        "metal_width": _rule(0.20, "5.17", "Mn.a"),
        "metal_space": _rule(0.21, "5.17", "Mn.b"),
        "metal_enclose_via": _rule(0.005, "5.17", "Mn.c"),
        "metal_endcap_via": _rule(0.05, "5.17", "Mn.c1"),
        "metal_area": _rule(0.144, "5.17", "Mn.d"),
        "via_size": _rule(0.19, "5.20", "Vn.a"),
        "via_space": _rule(0.22, "5.20", "Vn.b"),
        "via_array_space": _rule(0.29, "5.20", "Vn.b1"),
        "metal_enclose_via_below": _rule(0.005, "5.20", "Vn.c"),
        "metal_endcap_via_below": _rule(0.05, "5.20", "Vn.c1"),
        "contbar_width": _rule(0.16, "5.15", "CntB.a"),
        "contbar_length": _rule(0.34, "5.15", "CntB.a1"),
        "contbar_space": _rule(0.28, "5.15", "CntB.b"),
        "poly_enclose_contbar": _rule(0.07, "5.15", "CntB.d"),
        "metal1_enclose_contbar": _rule(0.05, "5.15", "CntB.h1"),
        "salblock_extension": Rule(0.20, "SG13G2 Layout Rules, Sal.c"),
        "salblock_space_poly": Rule(0.20, "SG13G2 Layout Rules, Sal.d"),
        "extblock_space_pplus": Rule(0.31, "SG13G2 Layout Rules, EXTB.c"),
        "resistor_pplus_enclose": Rule(0.18, "SG13G2 Layout Rules, Rppd.b"),
        "resistor_contact_space": Rule(0.20, "SG13G2 Layout Rules, Rppd.c"),
        "resistor_extblock_enclose": Rule(0.18, "SG13G2 Layout Rules, Rppd.d"),
        "resistor_space": _rule(0.18, "5.8", "Gat.b"),
        "topmetal1_width": _rule(1.64, "5.22", "TM1.a"),
        "topmetal1_space": _rule(1.64, "5.22", "TM1.b"),
        "topmetal2_width": _rule(2.00, "5.25", "TM2.a"),
        "topmetal2_space": _rule(2.00, "5.25", "TM2.b"),
        "topvia1_size": _rule(0.42, "5.21", "TV1.a"),
        "topvia1_space": _rule(0.42, "5.21", "TV1.b"),
        "metal5_enclose_topvia1": _rule(0.10, "5.21", "TV1.c"),
        "topmetal1_enclose_topvia1": _rule(0.42, "5.21", "TV1.d"),
        "mim_width": _rule(1.14, "6.11", "MIM.a"),
        "mim_space": _rule(0.60, "6.11", "MIM.b"),
        "metal5_enclose_mim": _rule(0.60, "6.11", "MIM.c"),
        "mim_enclose_topvia1": _rule(0.36, "6.11", "MIM.d"),
        "topmetal1_space_mim": _rule(0.60, "6.11", "MIM.e"),
        "mim_area": _rule(1.30, "6.11", "MIM.f"),
        "mim_total_area": _rule(174800.0, "6.11", "MIM.gR"),
        "tie_extension": _rule(6.0, "7.2", "LU.d"),
    },
    cuts=[
        Cut("contact", "diff", "metal1", "contact_size", "contact_space", "diff_enclose_contact", "diff_enclose_contact",
            "metal1_enclose_contact", "metal1_endcap_contact", "contact_array_space", 4),
        Cut("contact", "tap", "metal1", "contact_size", "contact_space", "diff_enclose_contact", "diff_enclose_contact",
            "metal1_enclose_contact", "metal1_endcap_contact", "contact_array_space", 4),
        Cut("contact", "poly", "metal1", "contact_size", "contact_space", "poly_enclose_contact", "poly_enclose_contact",
            "metal1_enclose_contact", "metal1_endcap_contact", "contact_array_space", 4),
        Cut("via1", "metal1", "metal2", "via1_size", "via1_space", "metal1_enclose_via1", "metal1_endcap_via1",
            "metal_enclose_via", "metal_endcap_via", "via1_array_space", 3),
        *(Cut(f"via{level}", f"metal{level}", f"metal{level + 1}", "via_size", "via_space", "metal_enclose_via_below",
              "metal_endcap_via_below", "metal_enclose_via", "metal_endcap_via", "via_array_space", 3) for level in (2, 3, 4)),
        Cut("topvia1", "metal5", "topmetal1", "topvia1_size", "topvia1_space", "metal5_enclose_topvia1", "metal5_enclose_topvia1",
            "topmetal1_enclose_topvia1", "topmetal1_enclose_topvia1"),
        Cut("vmim", "mim", "topmetal1", "topvia1_size", "topvia1_space", "mim_enclose_topvia1", "mim_enclose_topvia1",
            "topmetal1_enclose_topvia1", "topmetal1_enclose_topvia1"),
    ],
    devices={"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "resistor": "rppd", "capacitor": "cap_cmim"},
    limits={
        "mos_l": Limit(0.13, 10.0, "Gat.a1 and Gat.a2 below, Hebrix's generator above"),
        "mos_w": Limit(0.30, 10.0, "Cnt.a with Cnt.c on both sides below, Hebrix's generator above"),
        "mos_fingers": Limit(1, 64, "Hebrix's generator"),
        "resistor_w": Limit(0.50, 20.0, "Rppd.a below, Hebrix's generator above"),
        "resistor_l": Limit(0.50, 100.0, "Rppd.e below, Hebrix's generator above"),
        "bus_width": Limit(0.20, 8.0, "Mn.a below, LU.b above"),
        "stacked_bus_width": Limit(0.29, 8.0, "Vn.a with Mn.c1 at both ends below, LU.b above"),
        "pair_w": Limit(0.48, 10.0, "Mn.d on a source strip at the least length below, Hebrix's generator above"),
        "capacitor_w": Limit(1.145, 50.0, "MIM.a and MIM.f below, Hebrix's generator above"),
        "capacitor_l": Limit(1.145, 50.0, "MIM.a and MIM.f below, Hebrix's generator above"),
        "ring_width": Limit(0.30, 6.0, "Cnt.a with Cnt.c on both sides below, Hebrix's generator above"),
    },
    metals=["metal1", "metal2", "metal3", "metal4", "metal5"],
    mos_card=mos_card,
    resistor_card=resistor_card,
    resistor_head="contact_bar",
    capacitor_card=capacitor_card,
    wide={
        "metal1": [_wide(0.30, 1.0, 0.22, "5.16", "M1.e"), _wide(10.0, 10.0, 0.60, "5.16", "M1.f")],
        **{f"metal{level}": [_wide(0.39, 1.0, 0.24, "5.17", "Mn.e"), _wide(10.0, 10.0, 0.60, "5.17", "Mn.f")] for level in range(2, 6)},
        "topmetal2": [_wide(5.0, 50.0, 5.0, "5.25", "TM2.bR")],
    },
)
