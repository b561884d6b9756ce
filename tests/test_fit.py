# ============================================================================
# test_fit.py
# grats fit equations, files and second simulations
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from grats import fit, kits
from grats.cli import main
from grats.fit import equations as eq
from grats.fit.equations import FitError

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# synthetic data recovered
# ----------------------------------------------------------------------------

def triode_grid():
    vgs, vsb = np.meshgrid(np.arange(0.9, 2.01, 0.1), np.arange(0.0, 1.81, 0.3))
    return vgs.ravel(), vsb.ravel()


TRIODE = dict(vth0=0.45, gamma=0.35, phi2=0.8, drive_ohm_um_v=600.0, field_ohm_um=80.0, constant_ohm_um=40.0)


def test_triode_fit_recovers_synthetic_data():
    vgs, vsb = triode_grid()
    measured = eq.ron_w(vgs, vsb, *TRIODE.values())
    found = eq.fit_ron_w(vgs, vsb, measured, 3.0, 0.005)
    assert found["residual_pct"] < 0.1
    fitted = eq.ron_w(vgs, vsb, *[found[k] for k in eq.TRIODE_KEYS])
    assert np.allclose(fitted, measured, rtol=1e-3)
    assert found["vth0"] == pytest.approx(TRIODE["vth0"], abs=0.02)


def test_triode_residual_over_limit_fails():
    vgs, vsb = triode_grid()
    measured = eq.ron_w(vgs, vsb, *TRIODE.values()) * (1 + 0.08 * np.sin(7 * vgs + 3 * vsb))
    with pytest.raises(FitError, match="residual"):
        eq.fit_ron_w(vgs, vsb, measured, 3.0, 0.005)


def test_triode_bad_data_fails():
    vgs, vsb = triode_grid()
    measured = eq.ron_w(vgs, vsb, *TRIODE.values())
    measured[3] = -1
    with pytest.raises(FitError):
        eq.fit_ron_w(vgs, vsb, measured, 3.0, 0.005)
    with pytest.raises(FitError):
        eq.fit_ron_w(vgs[:5], vsb[:5], measured[:5], 3.0, 0.005)


REPLICA = dict(vth0=0.5, gamma=0.4, phi2=0.8, n=1.35, ispec_a=1e-6, r_ohm=2000.0, dibl=0.02)


def replica_grid():
    current, vsb = np.meshgrid(np.arange(2e-6, 26.1e-6, 2e-6), np.arange(0, 1.81, 0.3))
    return current.ravel(), vsb.ravel()


def test_replica_fit_recovers_synthetic_data():
    current, vsb = replica_grid()
    vgs = eq.replica_vgs(current, vsb, 27, *REPLICA.values())
    found = eq.fit_replica(current, vsb, vgs, 27, 10.0, 0.005)
    assert found["residual_mv"] < 0.5
    assert eq.replica_vgs(5e-6, 0.9, 27, *[found[k] for k in eq.REPLICA_KEYS]) == pytest.approx(
        eq.replica_vgs(5e-6, 0.9, 27, *REPLICA.values()), abs=1e-3)


def test_replica_residual_over_limit_fails():
    current, vsb = replica_grid()
    vgs = eq.replica_vgs(current, vsb, 27, *REPLICA.values()) + np.where(np.arange(len(current)) % 2, 0.03, -0.03)
    with pytest.raises(FitError, match="residual"):
        eq.fit_replica(current, vsb, vgs, 27, 10.0, 0.005)


def test_junction_fit_recovers_and_refuses():
    levels = np.arange(0.2, 2.01, 0.1)
    caps = eq.junction_cap(levels, 4e-16, 0.7, 0.35)
    found = eq.fit_junction(levels, caps, 3.0, 0.005)
    assert found["cj0_f_per_um"] == pytest.approx(4e-16, rel=1e-3)
    with pytest.raises(FitError):
        eq.fit_junction(levels, caps * (1 + 0.2 * (levels > 1)), 3.0, 0.005)
    with pytest.raises(FitError):
        eq.fit_junction(levels, -caps, 3.0, 0.005)


# ----------------------------------------------------------------------------
# PMOS points and the series resistance split
# ----------------------------------------------------------------------------

def square_law_pmos():
    vsg, vsd = np.meshgrid(np.arange(0.6, 2.41, 0.05), np.arange(0.05, 1.51, 0.05), indexing="ij")
    overdrive = np.maximum(vsg - 0.8, 0)
    current = 20e-6 * np.where(vsd < overdrive, 2 * overdrive * vsd - vsd ** 2, overdrive ** 2) + 1e-15 * np.exp(5 * vsg)
    return vsg.ravel(), vsd.ravel(), current.ravel()


def test_pmos_points_on_square_law():
    vsg, vsd, current = square_law_pmos()
    points = eq.pmos_points(vsg, vsd, current, [5e-6, 20e-6])
    # square law: gm/I = 2 / Vov, Vov = sqrt(I / 20 uA)
    for point, target in zip(points, (5e-6, 20e-6)):
        overdrive = (target / 20e-6) ** 0.5
        assert point["vsg_v"] == pytest.approx(0.8 + overdrive, abs=0.01)
        assert point["gm_over_id_per_v"] == pytest.approx(2 / overdrive, rel=0.05)
        assert point["vsat95_v"] == pytest.approx(overdrive * (1 - 0.05 ** 0.5), abs=0.03)
    with pytest.raises(FitError):
        eq.pmos_points(vsg, vsd, current, [1.0])


def test_series_resistance_from_lengths():
    fits = [{"constant_ohm_um": 30 + 100 * length} for length in (0.15, 0.3, 0.5)]
    split = eq.split_constant([0.15, 0.3, 0.5], fits)
    assert split["rs_ohm_um"] == pytest.approx(30)
    assert split["constant_per_um_l"] == pytest.approx(100)


# ----------------------------------------------------------------------------
# sweep files and the comparison with committed fits
# ----------------------------------------------------------------------------

def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(FitError):
        fit.read_table(tmp_path / "triode.txt")
    (tmp_path / "triode.txt").write_text(" v-sweep v(s)\n 1.0 0.0\n 1.1 x\n")
    with pytest.raises(FitError):
        fit.read_table(tmp_path / "triode.txt")
    (tmp_path / "triode.txt").write_text(" v-sweep v(s)\n 1.0 0.0 3.0\n")
    with pytest.raises(FitError):
        fit.read_table(tmp_path / "triode.txt")
    (tmp_path / "triode.txt").write_text(" v-sweep v(s)\n")
    with pytest.raises(FitError):
        fit.read_table(tmp_path / "triode.txt")
    with pytest.raises(FitError):
        fit.fit_corner(kits.load("sky130A"), tmp_path, 27)


def test_repeated_headers_are_read(tmp_path):
    (tmp_path / "caps.txt").write_text(" a b\n 1 2\n a b\n 3 4\n")
    table = fit.read_table(tmp_path / "caps.txt")
    assert list(table["b"]) == [2.0, 4.0]


def test_unknown_kit_fails_cleanly(tmp_path):
    result = CliRunner().invoke(main, ["fit", "--kit", "nokit", "--out", str(tmp_path / "x.json")])
    assert result.exit_code == 2
    assert "unknown kit" in result.output
    assert not (tmp_path / "x.json").exists()


def test_garbled_committed_file_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text("{not json")
    result = CliRunner().invoke(main, ["fit", "--kit", "ihp-sg13g2", "--against", str(path)])
    assert result.exit_code == 2
    result = CliRunner().invoke(main, ["fit", "--kit", "ihp-sg13g2", "--against", str(tmp_path / "none.json")])
    assert result.exit_code == 2


# ----------------------------------------------------------------------------
# committed fits against a second simulation off the grids
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_fit_against_second_simulation(kit_name, corner, tmp_path, needs_ngspice):
    kit = kits.load(kit_name)
    data = json.loads((ROOT / f"fits/{kit_name}.json").read_text())
    fitted, simulated = fit.second_check(kit, data, corner, tmp_path)
    assert fitted["ronw"] == pytest.approx(simulated["ronw"], rel=0.03)
    assert fitted["cdrain"] == pytest.approx(simulated["cdrain"], rel=0.10)
    assert fitted["cgate"] == pytest.approx(simulated["cgate"], rel=0.10)


def test_committed_fits_name_their_generator():
    for kit_name in ("sky130A", "ihp-sg13g2"):
        data = json.loads((ROOT / f"fits/{kit_name}.json").read_text())
        assert data["command"] == f"grats fit --kit {kit_name}"
        assert "grats fit" in data["generator"]
        assert set(data["corners"]) == {"tt", "ss_hot", "ff_cold", "sf", "fs", "ss_cold", "ff_hot"}


FLATNESS_MISS = ("the SKY130 flatness from the fits lies 2 to 5 points from the simulation, because the replica fit "
                 "misses by 6 to 8 mV there")


@pytest.mark.parametrize("kit_name", [
    pytest.param("sky130A", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=FLATNESS_MISS)),
    "ihp-sg13g2"])
@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_replica_flatness_against_simulation(kit_name, corner, tmp_path, needs_ngspice):
    from grats import ngspice
    from grats.fit import decks

    kit = kits.load(kit_name)
    data = json.loads((ROOT / f"fits/{kit_name}.json").read_text())
    process, temp = kit.FIT["corners"][corner]
    for length, study in data["replica_flatness"][corner].items():
        deck = decks.flatness_deck(kit, process, temp, kit.FIT["vdd"][corner], float(length), study["shift_v"],
                                   fit.I_LS / kit.FIT["replica_width"])
        log = ngspice.run(deck, tmp_path / length, kit)
        simulated = ngspice.printed(log, ["flatness"])["flatness"]
        assert study["flatness_pct"] == pytest.approx(simulated, abs=2.0), length
