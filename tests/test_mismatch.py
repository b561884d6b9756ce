# ============================================================================
# test_mismatch.py
# Pelgrom fit of the switch device and replica stack spread
# ============================================================================

import math

import numpy as np
import pytest

from grats.fit import mismatch
from grats.fit.equations import FitError

HEADER = " pair w l nf vgs_a vgs_b ron_a ron_b"


# ----------------------------------------------------------------------------
# Hand-made pair tables
# ----------------------------------------------------------------------------

def pair_rows(width, length, fingers, sigma_vgs_mv, sigma_ron_pct, pairs):
    """Rows whose pair differences alternate in sign, so the sigmas come out exactly."""
    spread = math.sqrt(2 * (pairs - 1) / pairs)
    step_vgs = sigma_vgs_mv * 1e-3 * spread
    step_ron = sigma_ron_pct / 100 * spread
    rows = []
    for pair in range(pairs):
        sign = 1 if pair % 2 == 0 else -1
        rows.append([pair, width, length, fingers,
                     0.6 + sign * step_vgs / 2, 0.6 - sign * step_vgs / 2,
                     1500 * (1 + sign * step_ron / 2), 1500 * (1 - sign * step_ron / 2)])
    return rows


def write_table(path, groups):
    lines = [HEADER]
    for group in groups:
        lines += [" ".join(repr(float(value)) for value in row) for row in pair_rows(*group)]
    path.write_text("\n".join(lines) + "\n")
    return path


def pelgrom_groups(avt, aron, widths, pairs=40):
    return [(width, 0.15, 1, avt / math.sqrt(width * 0.15), aron / math.sqrt(width * 0.15), pairs)
            for width in widths]


UNEVEN = [(1.0, 0.15, 1, 19.0, 3.0, 40), (5.0, 0.15, 1, 5.5, 0.9, 40), (32.0, 0.15, 8, 1.7, 0.45, 30)]


def test_fit_recovers_exact_coefficients(tmp_path):
    path = write_table(tmp_path / "pairs.txt", pelgrom_groups(7.0, 1.2, [1, 2, 5, 10, 20, 32]))
    found = mismatch.fit_pelgrom(path)
    assert found["avt_mv_um"] == pytest.approx(7.0, rel=1e-9)
    assert found["aron_pct_um"] == pytest.approx(1.2, rel=1e-9)
    assert found["avt_residual_pct"] < 1e-6
    assert found["aron_residual_pct"] < 1e-6
    assert [size["w"] for size in found["sizes"]] == [1, 2, 5, 10, 20, 32]
    assert all(size["pairs"] == 40 for size in found["sizes"])
    assert found["sizes"][0]["sigma_vgs_mv"] == pytest.approx(7.0 / math.sqrt(0.15), rel=1e-9)


def test_fit_ignores_order_of_sizes(tmp_path):
    forward = mismatch.fit_pelgrom(write_table(tmp_path / "forward.txt", UNEVEN))
    backward = mismatch.fit_pelgrom(write_table(tmp_path / "backward.txt", UNEVEN[::-1]))
    assert forward == backward

    # relative least squares through the origin, by hand
    x = np.array([1 / math.sqrt(w * l) for w, l, *_ in UNEVEN])
    ratio = x / np.array([group[3] for group in UNEVEN])
    expected = ratio.sum() / (ratio ** 2).sum()
    assert forward["avt_mv_um"] == pytest.approx(expected, rel=1e-9)
    assert forward["avt_residual_pct"] == pytest.approx(np.max(np.abs(expected * ratio - 1)) * 100, rel=1e-9)
    assert forward["sizes"][-1]["pairs"] == 30


def garble(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("0.6", "0.6x", 1)
    path.write_text("\n".join(lines) + "\n")


def put_nan(path):
    lines = path.read_text().splitlines()
    words = lines[7].split()
    words[5] = "nan"
    lines[7] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil", ["missing", "garbled", "short", "nan", "zero", "column"])
def test_bad_tables_fail(tmp_path, spoil):
    path = tmp_path / "pairs.txt"
    groups = pelgrom_groups(7.0, 1.2, [1, 5, 32])
    if spoil == "short":
        groups[1] = groups[1][:5] + (9,)
    if spoil == "zero":
        groups[2] = groups[2][:3] + (0.0, 0.5, 40)
    if spoil != "missing":
        write_table(path, groups)
    {"garbled": garble, "nan": put_nan, "column": drop_column}.get(spoil, lambda _: None)(path)
    with pytest.raises(FitError):
        mismatch.fit_pelgrom(path)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def devices(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("X")]


def test_pairs_deck_draws_per_instance(sky130):
    deck = mismatch.pairs_deck(sky130, 7, mismatch.PAIR_SIZES)
    assert ".options seed=7" in deck
    assert deck.splitlines()[1].endswith(" tt_mm")
    assert " m=" not in deck
    found = devices(deck)
    assert len(found) == 2 * 2 * 40 * len(mismatch.PAIR_SIZES)
    assert len({words[0] for words in found}) == len(found)
    assert all(words[5] == sky130.SWITCH and words[4] == "0" for words in found)


def test_stack_bodies_sit_on_their_own_bottom_node(sky130):
    deck = mismatch.stack_deck(sky130, 32, 8, 0.15, 3, 5e-6, instances=4, seed=11)
    assert ".options seed=11" in deck
    assert " m=" not in deck
    found = devices(deck)
    assert len(found) == 12
    for words in found:
        one = words[0][2:].split("_")[0]
        assert words[4] == f"c{one}"
        assert words[1] == words[2]
        assert words[6:] == ["w=32", "l=0.15", "nf=8"]


def test_stack_drawn_apart_keeps_its_width(sky130):
    deck = mismatch.stack_deck(sky130, 32, 8, 0.15, 2, 5e-6, instances=3, seed=11, apart=True)
    found = devices(deck)
    assert len(found) == 3 * 2 * 8
    assert all(words[6:] == ["w=4", "l=0.15", "nf=1"] for words in found)
    assert len({words[0] for words in found}) == len(found)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair_runs(sky130, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    return [mismatch.fit_kit_mismatch(sky130, folder / name, seeds=(7,)) for name in ("first", "second")]


def test_pairs_run_gives_plausible_avt(needs_ngspice, pair_runs):
    found = pair_runs[0]
    for size in found["sizes"]:
        print(f"{size['w']:g}/{size['l']:g} nf={size['nf']}: {size['sigma_vgs_mv']:.2f} mV, "
              f"{size['sigma_ron_pct']:.2f} %")
    print(f"A_vt {found['avt_mv_um']:.2f} mV um, A_ron {found['aron_pct_um']:.2f} % um")

    # 19 mV at 1/0.15 gives 7.4 mV um and 2 mV at 16/0.15 gives 3.1 mV um, so the
    # fit must fall between the two, widened for 40 pairs
    assert 2.5 < found["avt_mv_um"] < 10.0
    per_size = [size["sigma_vgs_mv"] * math.sqrt(size["w"] * size["l"]) for size in found["sizes"]]
    assert min(per_size) <= found["avt_mv_um"] <= max(per_size)
    assert found["aron_pct_um"] > 0
    assert len(found["sizes"]) == len(mismatch.PAIR_SIZES)


def test_pairs_run_repeats_with_its_seed(needs_ngspice, pair_runs):
    assert pair_runs[0] == pair_runs[1]


def test_stack_sigma(needs_ngspice, sky130, tmp_path):
    found = mismatch.stack_sigma(sky130, tmp_path, 32, 8, 0.15, 2, 5e-6)
    print(f"V_LS {found['mean_mv']:.1f} mV, sigma {found['sigma_mv']:.2f} mV over {len(found['v_ls_mv'])}")
    assert len(found["v_ls_mv"]) == 40
    assert 0.5 < found["sigma_mv"] < 5.0
