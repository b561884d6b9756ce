# ============================================================================
# sample_inputs.py
# Environment of one signoff sample for the bench tests
# ============================================================================


def environ(folder, header, seed="7", vdd="1.8"):
    path = folder / "header.spice"
    path.write_text(header)
    return {"SIGNOFF_SEED": seed, "SIGNOFF_HEADER": str(path), "SIGNOFF_VDD": vdd}
