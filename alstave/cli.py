import sys
from pathlib import Path

import click

from alstave import AlstaveError
from alstave.corners import LIMITS


def _fail(error):
    click.echo(f"alstave: {error}", err=True)
    sys.exit(1)


@click.group()
def main():
    """Characterise the alstave_jm cells with ngspice and write their views."""


@main.command()
@click.option("--cell", "cells", multiple=True, help="Cell to characterise (default: every built cell).")
@click.option("--corner", "corners", multiple=True, help="Corner from the limits file (default: all).")
@click.option("--sample", is_flag=True, help="The fixed CI sample: dlinv_1 at every corner.")
@click.option("--out", type=click.Path(file_okay=False), help="Folder for the Liberty files.")
@click.option("--runs", type=click.Path(file_okay=False), help="Folder for the ngspice run folders.")
@click.option("--jobs", type=int, help="Worker processes (default: one per core).")
@click.option("--limits", type=click.Path(dir_okay=False), default=str(LIMITS), show_default=True)
def build(cells, corners, sample, out, runs, jobs, limits):
    """Characterise the library and write lib/alstave_jm__CORNER.lib."""
    from alstave.build import SAMPLE_CELLS, plan, report, run_build

    if sample and cells:
        _fail("--sample fixes its own cells")
    command = "alstave build --sample" if sample else "alstave build"
    out = Path(out or ("build/sample" if sample else "lib"))
    runs = Path(runs or ("build/runs/sample" if sample else "build/runs/library"))
    try:
        chosen_cells, chosen_corners = plan(SAMPLE_CELLS if sample else cells, corners, limits)
        written, left_out, rows, costs = run_build(chosen_cells, chosen_corners, out, runs, jobs,
                                                   command)
    except AlstaveError as error:
        _fail(error)
    report(written, left_out, rows, costs)


@main.group()
def check():
    """Own checks of the written views."""


@check.command()
@click.option("--corner", "corners", multiple=True, help="Corner to check (default: all).")
@click.option("--lib-dir", default="lib", show_default=True)
@click.option("--jobs", type=int, help="Worker processes (default: one per core).")
def paths(corners, lib_dir, jobs):
    """Time the delay line with OpenSTA and ngspice, and map a design with Yosys."""
    from alstave import paths as timed_paths

    try:
        code = timed_paths.main(lib_dir=lib_dir, corners=list(corners) or None, jobs=jobs)
    except AlstaveError as error:
        _fail(error)
    sys.exit(code)


@main.command()
@click.option("--check", "strict", is_flag=True, help="Fail on a row that names an accuracy check.")
@click.argument("path", default="signoff/pending")
def pending(strict, path):
    """Print the list of open items."""
    from alstave import pending as open_items

    try:
        code = open_items.main(path, strict)
    except AlstaveError as error:
        _fail(error)
    sys.exit(code)
