# ============================================================================
# cli.py
# The grats command
# ============================================================================

import json
import sys
from pathlib import Path

import click

from grats import build as builder


@click.group()
def main():
    """Grats crosspoint tile generator."""


def read_committed(command, against):
    """The committed file, or exit 2 where it cannot be read."""
    try:
        return json.loads(Path(against).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        click.echo(f"grats {command}: {against} is not readable JSON ({error})", err=True)
        sys.exit(2)


def report_differences(command, against, found, error=None):
    """Exit 2 where the files cannot be compared and 1 on any difference over its tolerance."""
    if error is not None:
        click.echo(f"grats {command}: {against} cannot be compared: {error}", err=True)
        sys.exit(2)
    for line in found[:20]:
        click.echo(f"grats {command}: differs at {line}", err=True)
    if found:
        click.echo(f"grats {command}: {len(found)} differences from {against}", err=True)
        sys.exit(1)


@main.command()
@click.option("--kit", "kit_name", required=True, help="sky130A or ihp-sg13g2")
@click.option("--ports", default="4x4", show_default=True, help="rows x columns")
@click.option("--out", required=True, type=click.Path(file_okay=False), help="output folder")
def build(kit_name, ports, out):
    """Write SPICE, GDS and LEF of every built cell."""
    try:
        written = builder.build(kit_name, ports, out)
    except builder.BuildError as error:
        click.echo(f"grats build: {error}", err=True)
        sys.exit(2)
    for path in written:
        click.echo(f"wrote {path}")


@main.command()
@click.option("--kit", "kit_name", required=True, help="sky130A or ihp-sg13g2")
@click.option("--out", type=click.Path(dir_okay=False), help="output file (default fits/KIT.json)")
@click.option("--jobs", type=click.IntRange(1, 64), help="ngspice runs at once (default: corners or cores)")
@click.option("--against", type=click.Path(dir_okay=False), help="compare the fresh fit with this file")
def fit(kit_name, out, jobs, against):
    """Fit triode Ron, OFF capacitance, replica and PMOS data per corner."""
    from grats import fit as fitter, kits

    try:
        kit = kits.load(kit_name)
        if against and not Path(against).is_file():
            raise fitter.FitError(f"no file {against} to compare with")
        committed = read_committed("fit", against) if against else None
        data = fitter.fit_kit(kit_name, jobs)
    except (kits.KitError, fitter.FitError, RuntimeError) as error:
        click.echo(f"grats fit: {error}", err=True)
        sys.exit(2)
    if against:
        from grats.fit import compare

        fresh = json.loads(json.dumps(fitter.round_floats(data)))
        try:
            found, error = compare.compare(kit, committed, fresh), None
        except (compare.CompareError, KeyError, TypeError, ValueError) as problem:
            found, error = [], problem
        report_differences("fit", against, found, error)
        click.echo(f"{against} agrees with a fresh fit within the tolerances of the kit")
        return
    path = fitter.write(data, out or f"fits/{kit_name}.json")
    click.echo(f"wrote {path}")


@main.command()
@click.option("--kit", "kit_name", required=True, help="sky130A")
@click.option("--ports", default="4x4", show_default=True, help="rows x columns")
@click.option("--ron", required=True, help="Ron limit, ohm")
@click.option("--flat", required=True, help="flatness limit, such as 10%")
@click.option("--iso", required=True, help="isolation at a frequency, such as 50dB@100MHz")
@click.option("--bw", required=True, help="bandwidth, such as 400MHz")
@click.option("--out", type=click.Path(dir_okay=False), help="output file (default sizes/KIT.json)")
@click.option("--jobs", type=click.IntRange(1, 64), help="ngspice runs at once (default: cores)")
@click.option("--against", type=click.Path(dir_okay=False), help="compare the fresh solve with this file")
def size(kit_name, ports, ron, flat, iso, bw, out, jobs, against):
    """Series, shunt and level-shift sizes from the fits, checked in ngspice."""
    import os
    import tempfile

    from grats import size as sizer

    try:
        if against and not Path(against).is_file():
            raise sizer.SizeError(f"no file {against} to compare with")
        committed = read_committed("size", against) if against else None
        with tempfile.TemporaryDirectory(prefix="grats-size-") as folder:
            data = sizer.size_kit(kit_name, ports, ron, flat, iso, bw, folder, jobs or os.cpu_count() or 1)
    except (sizer.SizeError, RuntimeError) as error:
        click.echo(f"grats size: {error}", err=True)
        sys.exit(2)
    for line in sizer.report(data):
        click.echo(line)
    failures = sizer.check_failures(data)
    if against:
        from grats.fit import round_floats
        from grats.size import compare

        fresh = json.loads(json.dumps(round_floats(data)))
        try:
            found, error = compare.compare(sizer.load_kit(kit_name), committed, fresh), None
        except (compare.CompareError, KeyError, TypeError, ValueError) as problem:
            found, error = [], problem
        report_differences("size", against, found, error)
        click.echo(f"{against} agrees with a fresh solve within the tolerances of the kit; {len(failures)} "
                   "disagreements over the check limits are recorded in it")
        return
    path = sizer.write(data, out or f"sizes/{kit_name}.json")
    click.echo(f"wrote {path}")
    if failures:
        click.echo(f"grats size: {len(failures)} disagreements between the equations and ngspice", err=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
