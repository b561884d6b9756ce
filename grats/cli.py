# ============================================================================
# cli.py
# The grats command
# ============================================================================

import sys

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


if __name__ == "__main__":
    main()
