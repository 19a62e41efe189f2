"""IHP SG13G2 as the generators see it.

Rule values are in um and carry the rule names of the kit's layout rules document
("SG13G2 Layout Rules", sections 5.x). Layer names are the Magic types of the kit's
ihp-sg13g2 technology, and GDS numbers are the kit's layer map.
"""

NAME = "sg13g2"
# the kit's folder under $PDK_ROOT, and the $PDK by which its .spiceinit finds its models
PDK_DIR = "ihp-sg13g2"

# Files of the installed kit, relative to $PDK_ROOT
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_EXTRACT_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
NGSPICE = "ihp-sg13g2/libs.tech/ngspice"
LVS_DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"

# corner libraries under NGSPICE/models, each with sections such as mos_tt and res_typ
CORNER_LIBRARIES = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}

GRID = 0.005

# Magic types
NWELL = "nwell"
PTAP_DIFF = "psd"
PTAP_CONTACT = "psc"
NTAP_DIFF = "nsd"
NTAP_CONTACT = "nsc"
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
TOP_METAL1 = "metal6"
TOP_METAL2 = "metal7"
TOP_VIA2 = "via6"
INDUCTOR_MARK = "inductor"   # writes IND, the no-RC marker and every no-fill layer
PWELL_BLOCK = "pblock"
VIAS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
        ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}

# GDS layer and datatype
GDS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "IND": (27, 0), "IND.pin": (27, 2), "IND.text": (27, 25), "TEXT": (63, 0),
    "PWell.block": (46, 21),
}

# Device generator names and models
DEVICES = {
    "nmos": {"generator": "sg13g2::sg13_lv_nmos", "model": "sg13_lv_nmos"},
    "pmos": {"generator": "sg13g2::sg13_lv_pmos", "model": "sg13_lv_pmos"},
    # unit range the generator draws, and the plate margins it draws, in nm
    "cap_cmim": {"generator": "sg13g2::cap_cmim", "model": "cap_cmim", "unit_min": 2000,
                 "unit_max": 30000, "plate_margin": 600, "contact_inset": 200},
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
    "pSD.d": 0.18,   # pSD space to unrelated N+Activ in PWell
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
    "TM1.a": 1.64,   # TopMetal1 width
    "TM1.b": 1.64,   # TopMetal1 space
    "TM2.a": 2.00,   # TopMetal2 width
    "TM2.b": 2.00,   # TopMetal2 space
    "TV2.a": 0.90,   # TopVia2 width
    "TV2.b": 1.06,   # TopVia2 space
    "TV2.c": 0.50,   # TopMetal1 enclosure of TopVia2
    "TV2.d": 0.50,   # TopMetal2 enclosure of TopVia2
    "PWB.f": 0.24,   # PWell:block space to P+Activ
    "MIM.a": 1.14,   # MIM width
    "MIM.b": 0.60,   # MIM space
    "MIM.c": 0.60,   # Metal5 enclosure of MIM
    "MIM.e": 0.60,   # TopMetal1 space to MIM
    "Mn.f": 0.60,    # Metal(n) space next to a line wider than 10 um
}

# Figures the spiral model uses. Sheet resistance (ohm/sq) and via resistance (ohm) are
# those of the kit's Magic extraction styles, which the extraction of each corner uses;
# temperature coefficients and thicknesses (um) are from "SG13G2 Process Specification",
# sections 2.13 and 2.16.
SHEET_RESISTANCE = {
    "TopMetal2": {"typical": 0.011, "wcs": 0.015, "bcs": 0.007},
    "TopMetal1": {"typical": 0.018, "wcs": 0.021, "bcs": 0.015},
}
TC1 = {"TopMetal2": 3.8e-3, "TopMetal1": 3.7e-3}
VIA_RESISTANCE = {"TopVia2": {"typical": 1.1, "wcs": 2.2, "bcs": 0.5}}
TNOM = 27.0
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "TopMetal1": 2.0, "TopMetal2": 3.0,
             "ILD_M1_M2": 0.54, "ILD_Mx": 0.54, "ILD_M5_TM1": 0.85, "ILD_TM1_TM2": 2.8}
MAGIC_STYLES = {"typical": "ngspice()", "wcs": "ngspice(hrhc)", "bcs": "ngspice(lrlc)"}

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
