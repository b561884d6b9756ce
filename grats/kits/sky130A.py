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
    "dnwell": (64, 18),
    "nwell": (64, 20),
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
    "hvi":   (75, 20),
    "hvntm": (125, 20),
    "lvtn":  (125, 44),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16)}
METALS = ("li1", "met1", "met2")
ROLES = {"m1": "met1", "m2": "met2"}
CELLS = ("tswitch", "driver", "switch_cell")
LAYOUT = "sky130"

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
    "licon_tap_end":       120,      # licon.7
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
    "diff_to_tap":         270,
    "tap_to_nwell":        130,
    "nwell_in_dnwell":    1030,
    "nwell_out_dnwell":    400,
    "nwell_tap_enclosure": 180,
    "ndiff_to_nwell":      340,
    "dnwell_space":       6300,
    "finger_width_min":    420,      # diff/tap.2
    "nwell_space":        1270,      # nwell.2a
    "hv_gate_length_min":  500,      # poly.13
    "hv_diff_to_tap":      370,      # diff/tap.15b in hvi, hvntm.3 and 6a outside it
    "hv_nwell_enclosure":  330,      # hvdifftap.17, 19
    "hv_nwell_to_diff":    430,      # hvdifftap.18, 24
    "hv_nwell_to_tap":     430,      # hvdifftap.20
    "hv_nwell_space":     2000,      # hvnwell.8, to any n-well
    "hvi_enclosure":       185,      # hvdifftap.22 asks 180, and 185 keeps hvntm inside
    "hvntm_enclosure":     185,      # hvntm.3
    "lvtn_enclosure":      180,      # lvtn.4b
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

SWITCH = "sky130_fd_pr__nfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
HV_NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
LVT_NMOS = "sky130_fd_pr__nfet_01v8_lvt"

# polarity and thick oxide of each device that the drawer's rows draw
ROWS = {
    "sky130_fd_pr__nfet_01v8":      ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt":  ("n", False),
    "sky130_fd_pr__pfet_01v8":      ("p", False),
    "sky130_fd_pr__nfet_g5v0d10v5": ("n", True),
    "sky130_fd_pr__pfet_g5v0d10v5": ("p", True),
}
# threshold implant over a row of these models
VT_IMPLANTS = {"sky130_fd_pr__nfet_01v8_lvt": "lvtn"}
SWITCH_BODY_TIED = True
WELL_JUNCTIONS = {"pwell": "sky130_fd_pr__model__parasitic__diode_pw2dn",
                  "dnwell": "sky130_fd_pr__model__parasitic__diode_ps2dn"}
# The model inside each junction subcircuit, as the kit's continuous models_diodes.spice names it, and the series
# resistance that the benches give it. The kit sets rs to 900e-12 over the area: 3.3 pohm at the 270 um2 of the
# switch cell's p-well, a conductance of 3e11 S, on which a volt's rounding error (1e-16) is 30 uA. Solves of the
# extracted cell then lost up to 25 uA into a junction reverse biased by 1.2 V, or found no operating point at
# ss_hot and 80 or 90% of vdd. rs 1 gives 2.6 to 3.7 mohm at the drawn areas, far below the well's own
# resistance, which extraction leaves out; with it those operating points converge in seconds and the junctions
# carry their leakage (Sizing of the SKY130 cell, section 9.5).
WELL_MODELS = {"sky130_fd_pr__model__parasitic__diode_pw2dn": "diodeint",
               "sky130_fd_pr__model__parasitic__diode_ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn_diode"}
WELL_RS = 1.0
SWITCH_LENGTH_MIN = 0.15
MODEL_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck"]

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

HV_PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
DRIVER_RATINGS = {"lv": 1.98, "hv": 3.6}
VHV = 3.3
FIT = {
    "corners": {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40),
                "sf": ("sf", 27), "fs": ("fs", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)},
    "finger": 5.0,
    "sd_length": 0.18,
    "switch_lengths": [0.15, 0.3, 0.5],
    "vgs": (0.6, 2.0, 0.05),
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
    "mismatch": True,
    # fresh fit against the committed file, in the units of the data
    "tolerances": {"vgs_mv": 0.5, "ron_pct": 0.5, "cap_pct": 0.5, "gain_pct": 0.5, "sigma_pct": 0.5,
                   "parameter_pct": 0.5},
    "body_tied": {"finger": 5.0, "current": (0.5e-6, 20e-6, 0.5e-6), "vsb": (0.0, 1.2, 0.2),
                  "stack_fingers": 8, "stack_count": 2, "stack_current": (1e-6, 10e-6, 1e-6)},
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

LIMITS = "signoff/sky130.limits.toml"

# driver devices as W (um, all fingers), L (um) and fingers, mirror ratios as finger counts of one unit
DRIVER = {
    "ibias_a": 1.0e-6,
    "loop_gain_min_db": 50.0,
    "source_fraction": 0.98,       # Vsd of the I_LS source where it gives this part of its current at 1 V
    "off_drv1_max_v": 0.01,
    # long units so that the I_LS chain holds about 1% of sigma; the PMOS unit carries 1 uA and is drawn in
    # two fingers of 24 um, because a 48 um finger puts its diffusion over 15 um from the n-well tap (LU.3)
    "units": {"hv_n": (4.0, 20.0), "hv_p": (48.0, 12.0, 2)},
    # the tails Mtp and Mtn at their least unit counts: grats size gives them what the current share leaves
    "mirrors": {"Mbn0": ("hv_n", 1), "Mbn1": ("hv_n", 4), "Mtn": ("hv_n", 4),
                "Mbp0": ("hv_p", 4), "Mtp": ("hv_p", 4), "Mext": ("hv_p", 12)},
    # the output stage carries 12 uA so that its output impedance stays well below the follower's input at the
    # crossover, drawn at L = 4 um with the W/L of its units
    "mirror_shapes": {"Mext": (192.0, 4.0, 8)},
    # the PMOS tail at L = 4 um with the W/L of its units, so the follower's headroom stays as it was: one unit
    # per finger
    "unit_shapes": {"Mtp": (16.0, 4.0, 1)},
    "devices": {
        "Minvp":   (1.0, 0.15, 1),  "Minvn":   (0.5, 0.15, 1),
        "Mdrv2p":  (4.0, 0.15, 2),  "Mdrv2n":  (2.0, 0.15, 1),
        "Mlsn1":   (4.0, 0.5, 2),   "Mlsn2":   (4.0, 0.5, 2),
        "Mlsp1":   (1.0, 1.0, 1),   "Mlsp2":   (1.0, 1.0, 1),
        "Mnpass":  (1.0, 0.5, 1),   "Mnclamp": (1.0, 0.5, 1),
        "Mppass":  (1.0, 0.5, 1),   "Mpclamp": (1.0, 0.5, 1),
        # the input pairs, their fold and mirror and the Miller capacitors are solved (FOLLOWER below)
        "Mout":    (80.0, 2.0, 4),
        # the compensation's zero set by Mzero well above the crossover
        "Mzero":   (8.0, 2.0, 2),
        "Mbufp":   (4.0, 0.5, 1),   "Mbufn":   (2.0, 0.5, 1),
        "Mclg":    (1.0, 0.5, 1),   "Mclc":    (1.0, 0.5, 1),   "Mcla":    (1.0, 0.5, 1),
    },
}
# The follower's solved devices (grats.size.follower). Shapes are W (um, all fingers), L (um) and fingers; the
# wide devices are drawn in fingers of 15 to 24 um, which keeps the extracted cell's network small.
FOLLOWER = {
    # the offset target: the split's follower share less 20%, because the 30-sample sigma of the sign-off run
    # spreads by 13% at one sigma (1 / sqrt(2 x 29))
    "offset_share": 0.8,
    "pair_p": {"devices": ("Mpc", "Mpm"), "finger_um": 20.0, "l_um": 4.0, "fingers": [2, 4, 6, 8, 10, 12, 16]},
    "pair_n": {"devices": ("Mnc", "Mnm"), "finger_um": 15.0, "l_um": 4.0, "fingers": [2, 4, 6, 8]},
    # the fold's W/L of 2/3 and the mirror's 1.6 set their Vgs where the headroom of the pairs (H2) asks; only
    # their length is chosen, in fingers of at most 8 um
    "fold": {"devices": ("Mdc", "Mdm", "Mfc", "Mfm"),
             "shapes": [(4.0, 6.0, 1), (6.0, 9.0, 1), (8.0, 12.0, 1), (10.0, 15.0, 2), (12.0, 18.0, 2)]},
    "mirror": {"devices": ("Mn3", "Mn4"),
               "shapes": [(8.0, 5.0, 1), (16.0, 10.0, 2), (24.0, 15.0, 3), (32.0, 20.0, 4)]},
    # folds and mirrors at low gm/ID, so that their share of the offset goes as their Pelgrom coefficient over L
    "gm_id_max": 12.0,
    # Miller capacitance as two MOS capacitors in anti-parallel; 10 degrees over the 45 of the row, for the
    # extracted cell's wiring
    "compensation": {"devices": ("Mcomp", "Mcomq"), "phase_margin_deg": 55.0,
                     "shapes": [(60.0, 10.0, 3), (120.0, 10.0, 5), (240.0, 10.0, 10), (360.0, 10.0, 15)]},
}

SIZE = {
    # fresh solve against the committed file: relative % and a floor in the figure's own unit
    "tolerances": {
        "v":     (0.5, 1e-5),   "mv":  (0.5, 0.01),  "um":  (0.5, 1e-3),  "um2":   (0.5, 1e-3),
        "a":     (0.5, 1e-12),  "ohm": (0.5, 0.01),  "hz":  (0.5, 1.0),   "f":     (0.5, 1e-18),
        "db":    (0.0, 0.05),   "deg": (0.0, 0.1),   "pct": (0.5, 0.01),  "ratio": (0.5, 1e-6),
        "share": (0.5, 1e-3),
    },
    # vdd at its maximum with vhv at its minimum, and the two crossings at low supply
    "crossings": {
        "ss_cold":   {"process": "ss", "temp": -40, "vdd": 1.62, "vhv": 3.00, "h1": True},
        "ff_hot":    {"process": "ff", "temp": 125, "vdd": 1.62, "vhv": 3.00, "h1": True},
        "hv_hot":    {"process": "ss", "temp": 125, "vdd": 1.98, "vhv": 3.00, "h1": False, "ron": True},
        "hv_cold":   {"process": "ss", "temp": -40, "vdd": 1.98, "vhv": 3.00, "h1": False, "ron": True},
    },
    "budget": {
        "contacts_ohm":      4.2,      # extracted T-switch at tt less its schematic
        "follower_offset_v": 0.02,
        "source_vsd_v":      {"cascoded": 0.30, "simple": 0.17},
        "h1_margin_v":       0.02,
        "h4_v":              1.98,
        "stack_sigma_v":     1.70e-3,  # V_LS line of 1.9 mV less the I_LS chain
        # I_LS chain's current sigma: 0.85 mV through the slope of two replicas at 125 C (112 mV per unit of ln I)
        "i_ls_current_sigma": 0.0076,
        "follower_v":        1.1e-3,   # follower offset of the matched drive's split, worst of 10, 50 and 90%
        "i_ls_sigma":        0.015,    # I_LS chain's current sigma at its limit, for a trim's I_LS * R term
        # the driver's static current by design held to this share of the driver_current row: the measured
        # current runs up to 11% above the design sum (ff_cold), so the share keeps about 10% in hand
        "driver_current_share": 0.8,
        "nominal_spread":    0.01,
        # the extracted switch cell holds mid 6.2 dB nearer its row than these equations at ss_hot (39.8 against
        # 46.0 dB), where the driver's tracks add coupling to mid that the T-switch's wiring term leaves out
        "mid_margin_db":     7.5,
    },
    # tile lines: seven pitches of 50 um on 3 um met3 at 0.047 ohm per square
    "lines": {"pitches": 7, "pitch_um": 50.0, "width_um": 3.0, "sheet_ohm": 0.047},
    "finger_um": 5.0,
    # the width bin of the kit's nfet_01v8 that holds the fitted finger: from 5 um up to, not including, 7 um
    "finger_bin_um": (5.0, 7.0),
    "shunt_vgs_from": "vdd",
    # elements above one replica as W, L (um) and fingers, in a p-well on their own source
    "replica": {"counts": [1, 2, 3], "fingers": [2, 4, 6, 8, 10, 12, 16, 20, 21, 24, 30, 36, 42, 48],
                "currents_a": [2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 8e-6, 10e-6, 12e-6], "trims_ohm": [0.0, 5e3, 10e3],
                "trim_tolerance": 0.2,
                "elements": {"model": LVT_NMOS,
                             "sizes": [(11.2, 8.0, 2), (16.0, 8.0, 2), (24.0, 8.0, 2), (32.0, 16.0, 2)]}},
    # row to mid wiring of the extracted T-switch (26.4 fF at 110 um) and the direct row to column coupling
    "wiring_row_mid_f_per_um": 0.24e-15,
    "wiring_row_col_f":        0.38e-15,
    "wiring_ground_f_per_um":  0.6e-15,
    # p-well to deep n-well junction of the kit's pw2dn diode at tt and 27 C, its bottom capacitance per process
    # (sw_pw_dnw_cj, which scales the sidewall too) and its temperature terms (tlevc = 1)
    "well_junction": {"cj_f_per_um2": 0.3824e-15, "mj": 0.33982, "pb_v": 0.58758,
                      "cjsw_f_per_um": 0.3743e-15, "mjsw": 0.23357, "php_v": 0.5348,
                      "process_cj_f_per_um2": {"tt": 0.3824e-15, "ff": 0.3015e-15, "ss": 0.4631e-15,
                                               "sf": 0.2687e-15, "fs": 0.4985e-15},
                      "tnom_c": 27.0, "cta": 0.0016157, "ctp": 0.0008, "tpb": 0.0025003, "tphp": 0.001675},
    "well_overhead_um": 0.57,
    "cox_f_per_um2": 8.3e-15,      # 4.15 nm gate oxide
    "well_diode": "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "driver": DRIVER,
    "follower": FOLLOWER,
}
