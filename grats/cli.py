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
        kits.load(kit_name)
        if against and not Path(against).is_file():
            raise fitter.FitError(f"no file {against} to compare with")
        data = fitter.fit_kit(kit_name, jobs)
    except (kits.KitError, fitter.FitError, RuntimeError) as error:
        click.echo(f"grats fit: {error}", err=True)
        sys.exit(2)
    if against:
        try:
            committed = json.loads(Path(against).read_text())
        except json.JSONDecodeError as error:
            click.echo(f"grats fit: {against} is not readable JSON ({error})", err=True)
            sys.exit(2)
        found = fitter.differences(committed, json.loads(json.dumps(fitter.round_floats(data))))
        for line in found[:20]:
            click.echo(f"grats fit: differs at {line}", err=True)
        if found:
            click.echo(f"grats fit: {len(found)} differences from {against}", err=True)
            sys.exit(1)
        click.echo(f"{against} agrees with a fresh fit within 0.5%")
        return
    path = fitter.write(data, out or f"fits/{kit_name}.json")
    click.echo(f"wrote {path}")


if __name__ == "__main__":
    main()
