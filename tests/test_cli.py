# ============================================================================
# test_cli.py
# grats build arguments and output
# ============================================================================

import pytest
from click.testing import CliRunner

from grats.build import BuildError, parse_ports
from grats.cli import main


def run(*args):
    return CliRunner().invoke(main, list(args))


def test_build_writes_views(tmp_path):
    out = tmp_path / "out"
    result = run("build", "--kit", "sky130A", "--ports", "4x4", "--out", str(out))
    assert result.exit_code == 0, result.output
    assert sorted(p.relative_to(out).as_posix() for p in out.rglob("*") if p.is_file()) == sorted(
        [f"{kind}/{cell}.{ending}" for cell in ("driver", "switch_cell", "tswitch")
         for kind, ending in (("gds", "gds"), ("lef", "lef"), ("spice", "spice"))] + \
        [f"spice/{cell}_wells.spice" for cell in ("driver", "switch_cell", "tswitch")])


@pytest.mark.parametrize("kit", ["nokit", "", "SKY130A", "sky130"])
def test_unknown_kit_fails_cleanly(tmp_path, kit):
    out = tmp_path / "out"
    result = run("build", "--kit", kit, "--ports", "4x4", "--out", str(out))
    assert result.exit_code == 2
    assert "unknown kit" in result.output
    assert len(result.output.strip().splitlines()) == 1
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("ports", ["4by4", "4x", "x4", "0x4", "4x4x4", "-4x4", " 4x4", "four"])
def test_malformed_ports_fail_cleanly(tmp_path, ports):
    out = tmp_path / "out"
    result = run("build", "--kit", "sky130A", "--ports", ports, "--out", str(out))
    assert result.exit_code == 2
    assert "malformed --ports" in result.output
    assert len(result.output.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_unbuilt_size_fails_cleanly(tmp_path):
    for kit in ("sky130A", "ihp-sg13g2"):
        result = run("build", "--kit", kit, "--ports", "8x8", "--out", str(tmp_path / "out"))
        assert result.exit_code == 2
        assert len(result.output.strip().splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_sg13g2_build_writes_views(tmp_path):
    out = tmp_path / "out"
    result = run("build", "--kit", "ihp-sg13g2", "--ports", "4x4", "--out", str(out))
    assert result.exit_code == 0, result.output
    assert result.output.splitlines() == [f"wrote {out}/{name}" for name in
                                          ("gds/tswitch.gds", "lef/tswitch.lef", "spice/tswitch.spice",
                                                           "spice/tswitch_wells.spice")]


def test_only_built_commands_offered():
    result = run("--help")
    assert result.exit_code == 0
    assert "  verify " not in result.output
    for built in ("build", "fit", "size"):
        assert f"  {built} " in result.output


def test_parse_ports():
    assert parse_ports("4x4") == (4, 4)
    with pytest.raises(BuildError):
        parse_ports(None)
