"""IHP SG13G2 as the generators see it.

Rule values are in um and carry the rule names of the kit's layout rules document
("SG13G2 Layout Rules", sections 5.x). Layer names are the Magic types of the kit's
ihp-sg13g2 technology, and GDS numbers are the kit's layer map.
"""

NAME = "sg13g2"
PDK_DIR = "ihp-sg13g2"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
GRID = 0.005

# Magic types
NWELL = "nwell"
PTAP_DIFF = "psd"
PTAP_CONTACT = "psc"
NTAP_DIFF = "nsd"
NTAP_CONTACT = "nsc"
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
        ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}

# GDS layer and datatype
GDS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}

# Device generator names and models
DEVICES = {
    "nmos": {"generator": "sg13g2::sg13_lv_nmos", "model": "sg13_lv_nmos"},
    "pmos": {"generator": "sg13g2::sg13_lv_pmos", "model": "sg13_lv_pmos"},
}

RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Gat.a1": 0.13,  # GatPoly width for a 1.2 V NFET channel
    "Gat.a2": 0.13,  # GatPoly width for a 1.2 V PFET channel
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Cnt.a": 0.16,   # Cont width
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "NW.a": 0.62,    # NWell width
    "NW.e": 0.24,    # NWell enclosure of an NWell tie
    "NW.f": 0.24,    # NWell space to a substrate tie
    "NW.d": 0.31,    # NWell space to external N+Activ
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.j": 0.30,   # pSD space to an NFET gate
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.e": 0.22,    # Metal1 space next to a line wider than 0.3
    "Mn.a": 0.20,    # Metal2 to Metal5 width
    "Mn.b": 0.21,    # Metal2 to Metal5 space
    "Mn.c1": 0.05,   # Metal(n) endcap enclosure of Via(n-1)
    "Mn.e": 0.24,    # Metal(n) space next to a line wider than Mn.e.width
    "Mn.e.width": 0.39,
    "V1.a": 0.19,    # Via1 width
    "V1.c1": 0.05,   # Metal1 endcap enclosure of Via1
    "Vn.a": 0.19,    # Via(n) width
    "Vn.b": 0.22,    # Via(n) space
    "Vn.c1": 0.05,   # Metal(n) endcap enclosure of Via(n)
}

# Low-voltage MOS channel width range of the kit's models, in um
MOS_WIDTH_MIN = 0.15
MOS_LENGTH_MIN = 0.13

# Geometry of a device from Magic's sg13g2 generator, drawn with full_metal, via
# coverage and one gate contact row (nmos on top, pmos at the bottom). Offsets are
# from the lower left corner of the generated cell's bounding box, which is where
# gencell places it. tests/test_fet_geometry.py draws devices with Magic and compares.
FET = {
    "sd_pitch_extra": 0.38,      # finger pitch is l plus this
    "contact_to_activ": 0.15,    # strip centre to the Activ edge
    "strip_inset": 0.135,        # Metal2 strip end inside the Activ edge
    "strip_width": 0.20,
    "gate_bar_height": 0.29,     # Metal2 over the poly contact row
    "gate_bar_edge": 0.005,      # gate bar to the outer edge of the bounding box
    "nmos_activ_bottom": 0.18,   # Activ above the box bottom (poly end cap)
    "nmos_top_above_activ": 0.37,
    "pmos_well_margin": 0.31,    # generator's own NWell beyond Activ (x, and top)
    "pmos_activ_bottom": 0.37,
}
