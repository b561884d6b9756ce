# ============================================================================
# kits/ihp_sg13g2.py
# IHP SG13G2 layers, rules and device names
# ============================================================================

NAME = "ihp-sg13g2"
FAMILY = "ihp"
BUILT = True
DBU_UM = 0.001
GRID = 5
TECHNOLOGY = "sg13g2"
KLAYOUT = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "activ":   (1, 0),
    "gatpoly": (5, 0),
    "cont":    (6, 0),
    "psd":     (14, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
}
LABELS = {"metal1": (8, 25), "metal2": (10, 25)}
PINS = {"metal1": (8, 2), "metal2": (10, 2)}
METALS = ("metal1", "metal2")
ROLES = {"m1": "metal1", "m2": "metal2"}
CELLS = ("tswitch",)
LAYOUT = "sg13g2"
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2"}

# ----------------------------------------------------------------------------
# Rules used by the drawing code, nm
# ----------------------------------------------------------------------------

RULES = {
    "activ_space":        210,
    "gatpoly_width":      130,
    "gatpoly_space":      180,
    "gatpoly_to_activ":    70,
    "cont":               160,
    "cont_space":         180,
    "cont_activ_enc":      70,
    "cont_poly_enc":       70,
    "poly_cont_to_activ": 140,
    "metal1_width":       160,
    "metal1_space":       180,
    "metal1_cont_end":     50,
    "via1":               190,
    "via1_space":         220,
    "metal1_via1_side":    10,
    "metal1_via1_end":     50,
    "metal2_via1_side":     5,
    "metal2_via1_end":     50,
    "metal2_width":       200,
    "metal2_space":       210,
    "psd_activ_enc":       30,
    "psd_to_nactiv":      180,
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

SWITCH = "sg13_lv_nmos"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
HV_NMOS = "sg13_hv_nmos"
SWITCH_BODY_TIED = False      # bulk on vss until the SG13G2 isolated well is drawn
WELL_JUNCTIONS = {}
WELL_MODELS = {}
WELL_RS = None
SPICE_UNIT = "u"
FINGERS = "ng"
SWITCH_LENGTH_MIN = 0.13
MODEL_LIB = "cornerMOSlv.lib"
MODEL_LIB_HV = "cornerMOShv.lib"
MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
SPICEINIT = [
    "setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )",
    "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",
    "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'",
    "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'",
    "osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'",
]

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

HV_PMOS = "sg13_hv_pmos"
VHV = 3.3
FIT = {
    "corners": {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40),
                "sf": ("sf", 27), "fs": ("fs", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)},
    "finger": 4.0,
    "sd_length": 0.19,
    "switch_lengths": [0.13, 0.26, 0.5],
    "vgs": (0.7, 1.4, 0.1),
    "vsb": (0.0, 1.2, 0.2),
    "cap_levels": (0.0, 1.4, 0.1),
    "replica_width": 1.0,
    "replica_lengths": [0.13, 0.5, 1.0, 2.0],
    "replica_current": (2e-6, 26e-6, 2e-6),
    "pmos": (2.0, 1.0),
    "pmos_currents": [2.5e-6, 5e-6, 10e-6, 20e-6],
    "check": {"vgs": 1.05, "vsb": 0.5, "level": 0.55},
    "vdd": {"tt": 1.2, "ff_cold": 1.32},
    "h4": 1.32,
    "v_ls_max": 1.1,
    # fresh fit against the committed file, in the units of the data
    "tolerances": {"vgs_mv": 0.5, "ron_pct": 0.5, "cap_pct": 0.5, "gain_pct": 0.5, "sigma_pct": 0.5,
                   "parameter_pct": 0.5},
}

# ----------------------------------------------------------------------------
# Bench drive
# ----------------------------------------------------------------------------

# fixed bench value until SG13G2 is sized
BENCH_DRIVE = {
    "v_ls_v":            1.1,
    "follower_offset_v": 0.0,
    "source_vsd_v":      0.2,
}
