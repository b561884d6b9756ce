# ============================================================================
# test_rules.py
# SG13G2 rule scripts against small layouts and the kit deck
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from klayout import rdb

from cases import rule_layouts as layouts

ROOT = Path(__file__).resolve().parents[1]
LU_B = ROOT / "rules/sg13g2_lu_b.py"
WIDE = ROOT / "rules/sg13g2_wide_spacing.py"
KIT_DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"

FINDING = re.compile(r"^(\S+) at \((-?[\d.]+), (-?[\d.]+)\) um(?:, space ([\d.]+) um)?")
SPACING_RULES = {"M1.e", "M1.f", "TM2.bR"} | {f"M{n}.{rule}" for n in range(2, 6) for rule in "ef"}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run(script, layout, *options, refused=False):
    done = subprocess.run([sys.executable, str(script), str(layout), *options],
                          capture_output=True, text=True, timeout=60)
    if refused:
        return done
    assert done.returncode != 2, done.stderr
    findings = []
    for line in done.stdout.splitlines():
        match = FINDING.match(line)
        if match:
            rule, x, y, space = match.groups()
            findings.append((rule, float(x), float(y), float(space) if space else None))
    last = done.stdout.splitlines()[-1]
    assert last == f"{script.stem}: {len(findings)} violations", done.stdout
    assert done.returncode == (1 if findings else 0), done.stdout + done.stderr
    return done, findings


def rules_of(findings):
    return sorted(finding[0] for finding in findings)


def kit_rules(layout, tables, checked, tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    if not KIT_DECK.is_file():
        pytest.fail(f"kit deck {KIT_DECK} is missing")
    report = tmp_path / f"{layout.stem}.lyrdb"
    switches = {"input": layout, "topcell": "TOP", "report": report, "log": tmp_path / f"{layout.stem}.log",
                "tables": tables, "no_feol": "true", "no_beol": "true", "no_offgrid": "true",
                "no_angle": "true", "no_pin": "true", "no_forbidden": "true",
                "threads": 1, "run_mode": "flat"}
    command = ["klayout", "-b", "-r", str(KIT_DECK)]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not report.is_file():
        pytest.fail("kit deck did not run: " + (done.stdout + done.stderr)[-2000:])

    # A deck that skipped the rule would report nothing, which must not count as agreement.
    executed = set(re.findall(r"Executing rule (\S+)", done.stdout))
    if not set(checked) <= executed:
        pytest.fail(f"kit deck did not execute {sorted(set(checked) - executed)}")

    database = rdb.ReportDatabase("")
    database.load(str(report))
    return sorted(database.category_by_id(item.category_id()).name() for item in database.each_item())


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

# The N+ square is 1 um wide, so a near edge at 18.9 um keeps all of it within
# 19.9 um and a near edge at 19.1 um leaves 0.1 um2 of it past 20 um.
@pytest.mark.parametrize("near, area", [(18.9, None), (19.0, None), (19.1, 0.1), (20.1, 1.0)])
def test_lu_b_limit(near, area):
    done, findings = run(LU_B, layouts.lu_b_gap(near))
    if area is None:
        assert findings == []
    else:
        start = 1 + max(near, 20.0)
        assert [finding[:3] for finding in findings] == \
            [("LU.b", pytest.approx((start + 2 + near) / 2), pytest.approx(0.5))]
        assert f"{area:.3f} um2" in done.stdout


@pytest.mark.parametrize("right, left", [(15, 25), (25, 15)])
def test_lu_b_reports_only_farther_area(right, left):
    _, findings = run(LU_B, layouts.lu_b_pair(right, left))
    farther = 1.5 + right if right > left else -left - 0.5
    assert [finding[:3] for finding in findings] == [("LU.b", pytest.approx(farther), pytest.approx(0.5))]


def test_lu_b_flags_part_of_long_area():
    done, findings = run(LU_B, layouts.lu_b_strip())
    assert [finding[:3] for finding in findings] == [("LU.b", pytest.approx(26.0), pytest.approx(0.5))]
    assert "10.000 um2" in done.stdout


def test_lu_b_uses_euclidean_distance():
    _, findings = run(LU_B, layouts.lu_b_diagonal())
    assert rules_of(findings) == ["LU.b"]


def test_lu_b_ignores_nwell_areas_and_ties():
    _, findings = run(LU_B, layouts.lu_b_wells())
    assert [finding[:3] for finding in findings] == [("LU.b", pytest.approx(72.5), pytest.approx(0.5))]


def test_lu_b_place_in_top_coordinates():
    _, findings = run(LU_B, layouts.lu_b_gap(20.1, offset=(100, 50)))
    assert [finding[:3] for finding in findings] == [("LU.b", pytest.approx(121.6), pytest.approx(50.5))]


def test_lu_b_notes_missing_ties():
    layout = layouts.write("lu_b_no_psd", [layouts.nplus(0, 0)])
    done, findings = run(LU_B, layout)
    assert "absent layers: pSD" in done.stdout
    assert rules_of(findings) == ["LU.b"]


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("metal, width, space, run_length, expected", [
    ("Metal1",    0.31,  0.23,  5.0, []),
    ("Metal1",    0.31,  0.21,  5.0, ["M1.e"]),
    ("Metal1",    0.31,  0.21,  0.9, []),
    ("Metal1",    0.31,  0.21,  1.1, ["M1.e"]),
    ("Metal1",    0.29,  0.21,  5.0, []),
    ("Metal1",   10.50,  0.55, 11.0, ["M1.f"]),
    ("Metal1",   10.50,  0.65, 11.0, []),
    ("Metal1",   10.50,  0.55,  9.0, []),
    ("Metal1",   10.50,  0.21, 11.0, ["M1.e", "M1.f"]),
    ("Metal2",    0.40,  0.23,  5.0, ["M2.e"]),
    ("Metal3",    0.40,  0.23,  5.0, ["M3.e"]),
    ("Metal4",    0.40,  0.23,  5.0, ["M4.e"]),
    ("Metal5",    0.40,  0.23,  5.0, ["M5.e"]),
    ("Metal2",    0.40,  0.25,  5.0, []),
    ("Metal2",    0.35,  0.23,  5.0, []),
    ("Metal4",   10.50,  0.55, 11.0, ["M4.f"]),
    ("TopMetal2", 6.00,  4.00, 60.0, ["TM2.bR"]),
    ("TopMetal2", 6.00,  5.50, 60.0, []),
    ("TopMetal2", 6.00,  4.00, 40.0, []),
])
def test_wide_spacing_limits(metal, width, space, run_length, expected):
    narrow = 2.0 if metal == "TopMetal2" else 0.2
    _, findings = run(WIDE, layouts.spacing(metal, width, space, run_length, narrow=narrow))
    assert rules_of(findings) == expected
    for finding in findings:
        assert finding[3] == pytest.approx(space)
        assert finding[1] == pytest.approx(width + space / 2)


@pytest.mark.parametrize("right, left", [(0.18, 0.20), (0.20, 0.18)])
def test_wide_spacing_reports_both_gaps(right, left):
    _, findings = run(WIDE, layouts.spacing_pair(right, left))
    assert rules_of(findings) == ["M1.e", "M1.e"]
    gaps = sorted((finding[3], finding[1]) for finding in findings)
    assert [space for space, _ in gaps] == [pytest.approx(0.18), pytest.approx(0.20)]
    assert gaps[0][1] == pytest.approx(0.4 + 0.09 if right < left else -0.09)


def test_wide_spacing_counts_gap_between_wide_lines_once():
    _, findings = run(WIDE, layouts.two_wide())
    assert [finding[0] for finding in findings] == ["M1.e"]
    assert findings[0][1:] == (pytest.approx(0.505), pytest.approx(2.5), pytest.approx(0.21))


def test_wide_spacing_not_measured_through_metal():
    _, findings = run(WIDE, layouts.shielded())
    assert rules_of(findings) == ["M1.e", "M1.f"]
    assert [finding[1] for finding in findings] == [pytest.approx(10.59)] * 2


def test_wide_spacing_skips_inductor_on_topmetal2():
    _, findings = run(WIDE, layouts.spacing("TopMetal2", 6.0, 4.0, 60.0, narrow=2.0, inductor=True))
    assert findings == []


def test_wide_spacing_place_in_top_coordinates():
    _, findings = run(WIDE, layouts.spacing("Metal1", 0.31, 0.21, 5.0, offset=(-40, 7)))
    assert [finding[:3] for finding in findings] == [("M1.e", pytest.approx(-40 + 0.415), pytest.approx(7 + 3.5))]


def test_wide_spacing_notes_absent_layers():
    done, _ = run(WIDE, layouts.spacing("Metal2", 0.40, 0.25, 5.0))
    assert "absent layers: Metal1, Metal3, Metal4, Metal5, TopMetal2" in done.stdout


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

@pytest.fixture(params=[LU_B, WIDE], ids=["lu_b", "wide_spacing"])
def script(request):
    return request.param


def assert_refused(script, layout, text, *options):
    done = run(script, layout, *options, refused=True)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "violations" not in done.stdout
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and text in lines[0], done.stderr


def test_missing_file_fails(script):
    assert_refused(script, layouts.HERE / "no_such_layout.gds", "no such file")


def test_garbled_file_fails(script):
    assert_refused(script, layouts.garbled(), "cannot read")


def test_layout_without_cells_fails(script):
    assert_refused(script, layouts.no_top(), "no top cell")


def test_missing_named_top_fails(script):
    assert_refused(script, layouts.lu_b_gap(19.9), "no cell NOPE", "--top", "NOPE")


def test_several_tops_fail_without_name(script):
    assert_refused(script, layouts.two_tops(), "--top")
    done, findings = run(script, layouts.two_tops(), "--top", "ONE")
    assert findings == []


def test_lu_b_fails_without_activ():
    assert_refused(LU_B, layouts.only(layouts.METAL1, "metal1_only"), "Activ")


def test_wide_spacing_fails_without_metal():
    assert_refused(WIDE, layouts.only(layouts.ACTIV, "activ_only"),
                   "Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal2 absent")


# ----------------------------------------------------------------------------
# Agreement with the kit deck
# ----------------------------------------------------------------------------

KIT_WHOLE_SHAPES = "The kit flags only N+ shapes that touch no grown tie, so part of a long shape beyond 20 um passes."
KIT_OCTAGON = "The kit grows ties in octagon steps, which reach up to 21.6 um along 22.5 degree diagonals."
KIT_SHIELDING = "The kit deck shields a wide line with its own wide copy, so it misses gaps between two wide lines."


@pytest.mark.parametrize("make", [
    pytest.param(lambda: layouts.lu_b_gap(18.9), id="within_19p9"),
    pytest.param(lambda: layouts.lu_b_gap(20.1), id="beyond_20p1"),
    pytest.param(layouts.lu_b_strip, id="strip",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=KIT_WHOLE_SHAPES)),
    pytest.param(layouts.lu_b_diagonal, id="diagonal",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=KIT_OCTAGON)),
])
def test_lu_b_agrees_with_kit_deck(make, tmp_path):
    layout = make()
    _, findings = run(LU_B, layout)
    kit = [rule for rule in kit_rules(layout, "latchup", ["LU.b"], tmp_path) if rule == "LU.b"]
    assert kit == rules_of(findings)


@pytest.mark.parametrize("make", [
    pytest.param(lambda: layouts.spacing("Metal1", 0.31, 0.21, 5.0), id="metal1_0p21"),
    pytest.param(lambda: layouts.spacing("Metal1", 0.31, 0.23, 5.0), id="metal1_0p23"),
    pytest.param(lambda: layouts.spacing("Metal1", 0.31, 0.21, 0.9), id="metal1_run_0p9"),
    pytest.param(lambda: layouts.spacing("Metal3", 0.40, 0.23, 5.0), id="metal3_0p23"),
    pytest.param(lambda: layouts.spacing("TopMetal2", 6.0, 4.0, 60.0, narrow=2.0), id="topmetal2_4"),
    pytest.param(layouts.shielded, id="shielded"),
    pytest.param(layouts.two_wide, id="two_wide",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=KIT_SHIELDING)),
])
def test_wide_spacing_agrees_with_kit_deck(make, tmp_path):
    layout = make()
    _, findings = run(WIDE, layout)
    reported = kit_rules(layout, "metal1 metaln topmetal2", sorted(SPACING_RULES), tmp_path)
    kit = [rule for rule in reported if rule in SPACING_RULES]
    assert sorted(set(kit)) == sorted(set(rules_of(findings)))
