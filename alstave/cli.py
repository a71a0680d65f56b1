import sys
from pathlib import Path

import click

from alstave import AlstaveError
from alstave.library import KIT_REFERENCE, LIBRARIES, LIBRARY


def _fail(error):
    click.echo(f"alstave: {error}", err=True)
    sys.exit(1)


@click.group()
def main():
    """Characterise the alstave_jm cells with ngspice and write their views."""


@main.command()
@click.option("--library", "library_name", default=LIBRARY, show_default=True,
              type=click.Choice(list(LIBRARIES)))
@click.option("--cell", "cells", multiple=True, help="Cell to characterise (default: every built cell).")
@click.option("--corner", "corners", multiple=True, help="Corner from the limits file (default: all).")
@click.option("--sample", is_flag=True, help="The library's fixed CI sample of cells and corners.")
@click.option("--out", type=click.Path(file_okay=False), help="Folder for the Liberty files.")
@click.option("--runs", type=click.Path(file_okay=False), help="Folder for the ngspice run folders.")
@click.option("--jobs", type=int, help="Worker processes (default: one per core).")
@click.option("--limits", type=click.Path(dir_okay=False),
              help="Limits file with the corners (default: the library's locked one).")
def build(library_name, cells, corners, sample, out, runs, jobs, limits):
    """Characterise a library and write lib/LIBRARY__CORNER.lib. A whole kit reference build
    also characterises each corner left out of its configuration into build/left_out/, and
    copies it into lib/ only when signoff finds its kit median within the limit."""
    from alstave.corners import left_out_corners, written_corners
    from alstave.flow.build import plan, report, run_build
    from alstave.flow.left_out import LEFT_OUT_DIR, judge

    library = LIBRARIES[library_name]
    if sample and (cells or corners):
        _fail("--sample fixes its own cells and corners")
    only = None
    if sample:
        only = {cell: set(names) for cell, names in library.sample}
        cells = tuple(only)
        corners = () if not all(only.values()) else tuple(sorted(set().union(*only.values())))
    options = "" if library_name == LIBRARY else f" --library {library_name}"
    command = f"alstave build{options}{' --sample' if sample else ''}"
    out = Path(out or ("build/sample" if sample else "lib"))
    runs = Path(runs or f"build/runs/{'sample' if sample else 'library'}/{library_name}")
    measured = []
    try:
        if library_name == KIT_REFERENCE and not (sample or cells or corners or limits):
            measured = left_out_corners(library.config_path, library.limits)
            if measured:
                corners = tuple(written_corners(library.config_path) + measured)
        chosen_cells, chosen_corners = plan(library_name, cells, corners, limits, runs)
        written, left_out, rows, costs = run_build(chosen_cells, chosen_corners, out, runs, jobs,
                                                   command, library=library_name, only=only,
                                                   folders=dict.fromkeys(measured, LEFT_OUT_DIR))
    except AlstaveError as error:
        _fail(error)
    empty = report(written, left_out, rows, costs, library.config)

    # LEFT-OUT CORNERS
    try:
        for corner in measured:
            liberty = library.liberty(LEFT_OUT_DIR, corner)
            if liberty in written:
                judge(library_name, corner, liberty, out)
    except AlstaveError as error:
        _fail(error)
    if empty:
        sys.exit(1)


@main.command()
@click.option("--corner", "corners", multiple=True, help="Corner to write (default: all).")
@click.option("--lib-dir", default="lib", show_default=True, help="Folder of the open Liberty files.")
@click.option("--out", default="lib", show_default=True, help="Folder for the closed views.")
@click.option("--jobs", type=int, help="ngspice sessions at once (default: one per core).")
def closed(corners, lib_dir, out, jobs):
    """Write LIBRARY__CORNER_closed.lib, which times the edges that run while the samplers
    are closed: each corner's Liberty with the D capacitance of the sampler measured with
    GATE_N high, and the chain stage tabled again with the closed line's tap edge and its A
    capacitance read inside that line."""
    from alstave.views import closed as closed_view

    sys.exit(closed_view.main(lib_dir=lib_dir, out=out, corners=list(corners) or None,
                              jobs=jobs))


@main.group()
def check():
    """Own checks of the written views."""


@check.command()
@click.option("--corner", "corners", multiple=True, help="Corner to check (default: all).")
@click.option("--lib-dir", default="lib", show_default=True)
@click.option("--jobs", type=int, help="Worker processes (default: one per core).")
def paths(corners, lib_dir, jobs):
    """Time the delay line with OpenSTA and ngspice, and map a design with Yosys."""
    from alstave.checks import paths as timed_paths

    try:
        code = timed_paths.main(lib_dir=lib_dir, corners=list(corners) or None, jobs=jobs)
    except AlstaveError as error:
        _fail(error)
    sys.exit(code)


@check.command()
@click.option("--corner", "corners", multiple=True, help="Corner to check (default: all).")
@click.option("--lib-dir", default="lib", show_default=True)
@click.option("--jobs", type=int, help="Worker processes (default: one per core).")
def mapped(corners, lib_dir, jobs):
    """Map the thermometer encoder on the kit reference library and time it with OpenSTA and
    ngspice."""
    from alstave.checks import mapped as mapped_design

    try:
        code = mapped_design.main(lib_dir=lib_dir, corners=list(corners) or None, jobs=jobs)
    except AlstaveError as error:
        _fail(error)
    sys.exit(code)


@check.command()
@click.option("--corner", "--corners", "corners", multiple=True,
              help="Corner to check (default: all).")
@click.option("--lib-dir", default="lib", show_default=True)
@click.option("--jobs", type=int, help="Worker processes (default: one per core).")
def clocked(corners, lib_dir, jobs):
    """Map the registered thermometer readout on the kit reference library and time its worst
    register-to-register path with OpenSTA and ngspice."""
    from alstave.checks import clocked as clocked_path

    try:
        code = clocked_path.main(lib_dir=lib_dir, corners=list(corners) or None, jobs=jobs)
    except AlstaveError as error:
        _fail(error)
    sys.exit(code)


@check.command()
@click.option("--corner", "corners", multiple=True, help="Corner to check (default: all).")
@click.option("--lib-dir", default="lib", show_default=True)
@click.option("--jobs", type=int, help="ngspice runs at once (default: one per core).")
def capacitance(corners, lib_dir, jobs):
    """Hold every input pin capacitance of the Liberty at each corner to a series ammeter in
    ngspice."""
    from alstave.checks import capacitance as pin_capacitance

    try:
        code = pin_capacitance.main(lib_dir=lib_dir, jobs=jobs, corners=list(corners) or None)
    except AlstaveError as error:
        _fail(error)
    sys.exit(code)


@check.command()
@click.option("--corner", "corners", multiple=True, help="Corner to check (default: all).")
@click.option("--lib-dir", default="lib", show_default=True)
@click.option("--jobs", type=int, help="Worker processes (default: one per core).")
def loads(corners, lib_dir, jobs):
    """Search the setup, hold and pulse width of dynlatch_1 again with loads on Q_N between those
    of its tables, and with a kit gate, and hold the Liberty to them."""
    from alstave.checks import loads as sampler_loads

    code = sampler_loads.main(lib_dir=lib_dir, corners=list(corners) or None, jobs=jobs)
    sys.exit(code)


@main.group("report")
def report_group():
    """Reports on the written views."""


@report_group.command()
@click.option("--lib-dir", default="lib", show_default=True)
@click.option("--report", "report_path", default="build/signoff/kit_reference/report.json",
              show_default=True, help="signoff's report.json with the median constraint errors.")
@click.option("--no-report", is_flag=True, help="Read no signoff median, and say so.")
@click.option("--corner", "--corners", "corners", multiple=True,
              help="Corner to report (default: every corner with a Liberty file).")
def constraints(lib_dir, report_path, no_report, corners):
    """Worst setup, hold and pulse width errors of the kit reference against the kit's tables,
    with signoff's median constraint error per corner."""
    from alstave.checks import constraints as constraint_errors

    try:
        code = constraint_errors.main(lib_dir=lib_dir, report=None if no_report else report_path,
                                      corners=list(corners) or None)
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
