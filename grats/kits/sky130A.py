# ============================================================================
# kits/sky130A.py
# SKY130 layers, rules and device names
# ============================================================================

NAME = "sky130A"
FAMILY = "sky130"
BUILT = True
DBU_UM = 0.001
GRID = 5

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "npc":   (95, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16)}
METALS = ("li1", "met1", "met2")

# ----------------------------------------------------------------------------
# Rules used by the drawing code, nm
# ----------------------------------------------------------------------------

RULES = {
    "gate_length_min":     150,
    "poly_space":          210,
    "poly_past_diff":      130,
    "poly_to_diff":         75,
    "diff_space":          270,
    "licon":               170,
    "licon_space":         170,
    "licon_diff_end":       60,
    "licon_to_gate":        55,
    "licon_poly_end":       80,
    "poly_licon_to_diff":  190,
    "npc_enclosure":       100,
    "li_width":            170,
    "li_space":            170,
    "li_end":               80,
    "mcon":                170,
    "mcon_space":          190,
    "met1_mcon_side":       30,
    "met1_mcon_end":        60,
    "met1_width":          140,
    "met1_space":          140,
    "via":                 150,
    "via_space":           170,
    "via_side":             55,
    "via_end":              85,
    "met2_space":          140,
    "implant_enclosure":   125,
    "implant_space":       380,
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

SWITCH = "sky130_fd_pr__nfet_01v8"
SWITCH_LENGTH_MIN = 0.15
MODEL_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck"]

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

HV_PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
VHV = 3.3
FIT = {
    "corners": {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40),
                "sf": ("sf", 27), "fs": ("fs", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)},
    "finger": 5.0,
    "sd_length": 0.18,
    "switch_lengths": [0.15, 0.3, 0.5],
    "vgs": (0.9, 2.0, 0.1),
    "vsb": (0.0, 1.8, 0.3),
    "cap_levels": (0.0, 2.0, 0.1),
    "replica_width": 1.0,
    "replica_lengths": [0.15, 0.5, 1.0, 2.0],
    "replica_current": (2e-6, 26e-6, 2e-6),
    "pmos": (2.0, 1.0),
    "pmos_currents": [2.5e-6, 5e-6, 10e-6, 20e-6],
    "check": {"vgs": 1.35, "vsb": 0.75, "level": 0.55},
    "vdd": {"tt": 1.8, "ff_cold": 1.98},
    "h4": 1.98,
    "v_ls_max": 1.34,
}
